Whole-ADC run far over its CPU budget
=====================================

The plan allows the whole-ADC transistor run 20 minutes of one core. The first profile of
the adc deck (150 ns: the supply ramp and ten clock cycles, tt, hand-run ngspice on the deck
that ``signoff sim`` wrote) took 228 s for 2320 accepted time points and 10095 Newton
iterations, about 20 ms an iteration for some 2850 PSP devices. A 90-cycle slice at
ss_cold had not finished after 38 minutes of CPU and was stopped. At that rate the
822-cycle run would have taken two to four hours.

Two settings caused most of it. ngspice cuts the truncation-error tolerance (trtol) from 7
to 1 as soon as a deck holds XSPICE devices, and the bridges and d_cosim instance of the
logic are such devices, so every edge in the analog part was taken in many more steps. The
deck's print step of 0.25 ns also capped the time step at 0.25 ns.

The sign-off options now set ``xtrtol=7``, which keeps the usual tolerance, with KLU and
the default trapezoidal integration, and the transient caps its step at 1 ns while the
waveforms are still written on the 0.25 ns grid. The same 150 ns profile then took 86 s for
762 accepted points and 3831 iterations, 2.6 times faster. The run table in
``doc/runs.rst`` gives the CPU time of the whole run at each corner.

Third revision
--------------

With the select drivers in the core and the step capped, a run took 43 to 50 minutes of
CPU against the plan's 20. Almost all of it is the PSP103 model's evaluation, about 4.1
Newton iterations a time point whatever the tolerances, so the time follows the number of
devices times the number of points. Three levers were taken, each measured in the run table:

- The shorter sweep of steps 6 to 74 cut the run from 407 to 371 cycles.
- A 9-transistor select driver (from 17) and a 25-transistor comparator (from 27) cut the
  circuit from 2157 to 1867 MOSFETs. The comparator could not go lower without latch
  memory or a lost clear (see the comparator notes).
- The solver settings were measured on a 650 ns slice. Tolerances, a factor of 40 and Gear
  integration gain at most 9 % of the iterations or lose, and none is taken.

The three together brought a run to about 28 minutes of CPU with eight runs on the machine
at a 100 ps cap. The 50 ps cap that one stopped run forced costs about a quarter of that
back. The run table gives the CI time on two CPUs.

A fourth lever, the clock source
--------------------------------

With the step capped at 50 ps a sweep cycle still took about 118 time points against the
100 that the cap sets. The adc bench's clock was a pulse source, and every corner of a pulse
is a breakpoint after which ngspice cuts its step to a tenth of the next interval. The clock
is now a smooth step of the same 80 ps (10 to 90 %) written as a function of time, which sets
no breakpoints. On the 650 ns slice at ss_cold it saves 12 points a cycle and 8 % of the CPU
time (run table, clock source and step cap). A larger cap would save more, but it is the
cap that keeps the runs from stopping, so it stays.
