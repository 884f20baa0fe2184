Calibration reads trips high, so two code centres miss
======================================================

In the first complete whole-ADC runs at tt (``signoff sim signoff/alnflash.toml adc_full
--corner tt --samples 2``, xtrtol 20), calibration completed and the ramp gave all 16 codes
with no reversal on both mismatch samples, but 14 of the 16 code centres came back right
on each. The nominal run gave 16.

Reading each selected comparator's decisions over the ramp and the centres gives a window
for its trip in conversion, and its flip step gives one in calibration. On both samples the
conversion window lies at or below the calibration window for every comparator, and for
two comparators a full quarter step (6.25 mV) or more below. Those two serve thresholds 15
and 12, and both sit more than 20 mV above their own taps, so they flip while the DAC is
three or four quarter taps away from their reference.

As the comparators decide, the held bus falls by 48 mV at 0.61 V and by 86 mV at 0.99 V.
The comparator reset returns most of it before the bus is released, but the rest is drawn
from the selected tap through the tap switches and the DAC leg in the track phase. At the
clock edge of the next firing the bus still lies 0.8 to 2.5 mV below the selected tap, and
that tap sits about 2 mV below its static value. In conversion the bus is within 0.2 mV of
VIN at the same point. Every recorded trip is therefore high by a few millivolts, more so
where the comparator's own tap is farther from the selected one.

A longer hold lag (509 ps instead of 256 ps at tt, the cclk sense PMOS made weaker) was
tried so that the comparators would reset while the bus is still held. The bus error at
the edge did not change, because the reset returns most of the kick within 250 ps of the
clock fall in either case, and the three runs with it stopped with 'timestep too small'.
The change was taken back. The DAC path that recovers within one track phase (boosted
select lines and a lower DAC time constant) is the next step.
