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

The extraction's fingers, and CI stopped at the bench's limit
-------------------------------------------------------------

With the drawn tile's extraction in all 15 places a run took 42 to 44 minutes of one core on
most days and 71 to 73 in CI on a slower day (commit 5a2348d). CI on commit c9df731, the
same circuit, ended SIGNOFF FAIL after 86 minutes: the adc bench's limit is 80 minutes a
run, and a run that is stopped at its limit fails.

Magic writes each finger of a multi-finger transistor as a device of its own and keeps the
dummies: 145 transistors a tile against the schematic's 103, so 630 of the whole ADC's 2767
are fingers and dummies, each evaluated at every Newton iteration. The whole-ADC decks now
take the tile from ``layout/merge_fingers.py`` (``make layout``): fingers that share gate,
bulk, width and length and join the same two nets are one device with the kit's
multiplier ``m`` and the fingers' mean drain and source geometry, and the six dummies with
all four terminals on VSSA are left out, as the LVS match leaves them out. Every wire
capacitor is kept (795 fF a tile). A first form, one device of the summed width with ``ng``
fingers, gave 4 % less gate and 11 % less drain capacitance on a 2 by 0.7/0.5 um pair in
the kit's PSP103, so it was not kept; with ``m`` the pair's currents and capacitances equal
the two fingers' to ten digits, and the tile bench at tt gives the same decision times to
five digits on either netlist. The tile's own configuration still signs off Magic's
netlist as it is.

Measured side by side on the same deck cut at 450 ns, the merged netlist took 904 s of one
core against 1113 s, 19 % less; a whole run took about 60 minutes on a slow day with the
machine full (run table, merged fingers), still three times the plan's 20. The mismatch
draws follow the devices, so the whole-ADC samples are new draws of the same circuit, and the
rows near their limits moved with them (run table). The adc bench's limit, now 180 minutes,
only guards against a hung run; the run's length is set by count (its stop time and step
cap), and its time stays open as adc_run_budget.
