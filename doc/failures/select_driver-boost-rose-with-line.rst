Select driver's boost rose with its line
========================================

The select driver was cut from 17 transistors to 9. Its line is charged to VDD less a
threshold through the NMOS pass device, and the boost capacitor CB then lifts it by the
kick node's swing. The capacitor must be charged first, with the kick node held at ground
while the line rises. The cuts were tried in a standalone deck that holds one tile-line
driver and one quarter-line driver (mult=16), each loaded by its tap switches and wire as
in the dac bench and fed from ``sg13g2_inv_1``.

The first cut had 7 transistors. The complement inverter on the input drove both the
line's driver and the kick inverter, and the two were skewed apart (a high threshold for
the line, a low one for the kick). At tt the quarter line topped out at 1.12 V and the
tile line at 1.13 V, below VDD. Once the complement fell, the kick inverter's NMOS was
off, and the charging line pulled the kick node up through CB, so the capacitor never
charged. A second cut took the line's driver from a small inverter on the input and the
complement from the input as before, with the kick inverter on the complement. It reached
only 0.2 V above VDD at tt. The complement fell while the line was still charging,
because both hung on the same slow input edge.

In the driver now in the core, the complement is driven from the line's driver through a
weak NMOS, so it falls only once the line is charging. The kick inverter on the
complement holds CB down with a 6 um NMOS until then. The dac bench, run at each corner
with ``signoff sim signoff/alnflash.toml dac --corner CORNER --samples 0``, reads as below,
with the 17-transistor driver in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Residual, bus less the selected tap
     - 0.40 mV (1.13)
     - 3.46 mV (6.90)
     - 0.088 mV (0.17)
   * - Line above VDD at the read
     - 0.41 to 0.42 V (0.42 to 0.48)
     - 0.32 to 0.33 V (0.33 to 0.36)
     - 0.48 to 0.52 V (0.50 to 0.59)
   * - Input to VDD + 0.3 V, quarter line
     - 0.70 ns (1.09)
     - 1.21 ns (1.82)
     - 0.50 ns (0.76)

The high level misses the plan's window of 0.35 to 0.5 V at ss_cold and ff_hot, as the
17-transistor driver did. The level is the kick swing scaled by CB's share of the line
capacitance, less the pass device's drop, which stays near 0.5 V at every corner. It
therefore follows VDD at about 0.8 V per volt and spreads by about 0.2 V from ss_cold to
ff_hot, against a window of 0.15 V. A smaller CB narrows the spread only in proportion and
lowers the ss_cold level further. At ff_hot the tile line of tap 0 stays within 1.32 V of
its 0.55 V tap: 1.29 V from the highest level that the dac bench reads, and 1.316 V at the
peak in the standalone deck.
