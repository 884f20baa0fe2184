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
