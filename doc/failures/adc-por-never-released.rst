Power-on reset never released inside the whole ADC
==================================================

A partial run of the adc bench at tt without mismatch (``signoff sim signoff/alnflash.toml
adc_full --corner tt --samples 0 --at tstop=8.5e-7``, 150 clock cycles) never raised the
input-mux select, so calibration never started. A hand rerun of that deck to 450 ns showed
why: por_n stayed at 25 mV from the end of the supply ramp to the end of the run, while the
logic clock swung rail to rail. The same power-on reset in its own bench, with the same
transient settings and the same ramp, releases at 272 ns.

The initial solution of the whole-ADC deck does not start the power-on reset from rest. With
VDD at 0 V and the references already at 1.05 V and 0.55 V, the operating point puts 0.14 V
on the divider tap and 0.19 V on the detector and output-stage nodes, where its own bench
starts them at 0 V. The comparators' SR latches likewise sit at about 0.34 V, between the
rails, and never resolve, because no comparator is enabled before calibration.

The cause inside the power-on reset is not found yet. Its latch and delay stage must release
from any such start, and the comparator latches need a defined state at power-up. Both are
the first things to mend before the next whole-ADC run.
