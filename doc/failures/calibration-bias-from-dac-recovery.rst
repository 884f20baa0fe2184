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

Where the lag sits
------------------

The adc deck cut at 620 ns (``signoff sim`` wrote it at tt, nominal devices; group 0's
sweep up to step 76) was run by hand once for each change below, and the bus, the selected
tap and the comparators' own taps were read at every firing edge from step 8 on. The
selected tap and the own taps droop alike (both by about 0.8 mV on average), so the lag of
the bus behind the selected tap is the whole bias. Negative figures put the bus below the
tap.

.. list-table::
   :header-rows: 1

   * - Change to the first cut
     - Bus less selected tap, mean
     - Worst
   * - None
     - -1.94 mV
     - -3.70 mV
   * - Quarter gates twice as wide
     - -1.70 mV
     - -3.93 mV
   * - DAC leg and sampling switch twice as wide
     - -1.96 mV
     - -3.57 mV
   * - Hold capacitor halved to 0.24 pF
     - -1.29 mV
     - -2.67 mV
   * - Tail of each comparator precharged in reset
     - -2.11 mV
     - -3.94 mV
   * - Tap gates' NMOS gates at 4/3 of their logic level (ideal boost, bench only)
     - -0.25 mV
     - -0.43 mV
   * - The same on the quarter lines only
     - -0.75 mV
     - -1.66 mV
   * - The same on the tile lines only
     - -1.14 mV
     - -2.12 mV
   * - Ideal boost on both and the hold capacitor halved
     - -0.06 mV
     - -0.17 mV

Wider switches add as much capacitance as they remove resistance, and the comparators' own
reset does not set the pace. The lag comes from the NMOS halves of the tap gates, which are
near threshold between 0.7 and 0.8 V, and from the charge that each step draws onto the
bus. The fix is therefore the boosted select lines of the revised plan, with the hold
capacitor halved. A first select driver that charged the line to VDD through a PMOS in a
switched well and then lifted it (26 devices) reached the line's boosted level about
1.3 ns after its input and added about half to the run's CPU time; with it the mean lag
was -0.95 mV (worst -1.80 mV). The driver in the core now charges the line through an NMOS
pass device and lifts it with a buffered capacitor once a delay stage sees the line
charged (18 devices, boosted level within 0.8 ns).

That driver has since been replaced by one of 9 transistors that needs no delay stage (see
the note on its boost), which lowers the dac bench's residual at every corner.
