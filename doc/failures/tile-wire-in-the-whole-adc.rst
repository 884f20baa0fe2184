Drawn tile's wire breaks the whole ADC's rows
=============================================

Once ``signoff/alnflash.toml`` gave the tile its layout, the adc bench simulated the
extraction of the drawn tile in all 15 places instead of the schematic tile with its
estimated wires. ``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot
--samples 2 -j 6`` on commit eb8d84d still calibrated at every corner, but most rows that
held on the schematic tile moved.

.. list-table::
   :header-rows: 1

   * - Figure (samples 1 and 2)
     - tt
     - ss_cold
     - ff_hot
   * - centre_hits
     - 14, 14 (16, 16)
     - 10, 12 (15, 15)
     - 15, 15 (15, 15)
   * - ramp_codes
     - 15, 16 (16, 16)
     -
     -
   * - trip_mean_mv
     - -8.7, -10.2 (-0.5, -0.2)
     - -4.4, -6.6 (-2.3, -1.7)
     - -6.2, -9.1 (+6.9, +6.6)
   * - tap15_shift_mv
     - -28.1, -19.8
     - -30.2, -28.1
     - -19.8, -15.6
   * - bus_error_mv
     - 5.5, 5.3 (0.58, 0.50)
     - 41.1, 40.5 (14.5, 14.7)
     - 1.8, 1.8 (0.32, 0.37)
   * - capture_margin_ns
     - 2.10, 2.12 (3.26, 3.13)
     - -0.28, -0.09 (2.29, 2.43)
     - 2.00, 2.52 (3.44, 3.40)
   * - clock_tree_mw
     - 0.587 (0.206)
     -
     -

The figures in parentheses are from the schematic tile on commit 6cae3f1. The tile
extraction that the runs used holds these wire capacitances in every tile:

.. list-table::
   :header-rows: 1

   * - Net
     - Wire (fF)
     - Largest parts (fF)
   * - ``cclk``
     - 88
     - 43 to ``vdda``, 38 to ``vssa``
   * - ``top`` (the threshold tap)
     - 143
     - 58 to ``vssa``, 26 to the tap switch's shared node, 18 to ``bus``
   * - ``bus``
     - 49
     - 25 to ``vssa``, 18 to ``top``
   * - ``dac``
     - 42
     - 27 to the tap switch's shared node

The comparator clock then carries 1.3 pF of wire over the 15 tiles, which accounts for
the clock tree's extra 0.38 mW at 200 MHz. The bus carries 0.73 pF more than on the
schematic tile and is coupled to every threshold tap, so the bus lies further from the
selected tap when the comparators fire, and a tap moves with the bus while its own
comparators decide. The recorded trips fall below their taps by an amount that grows toward
the top of the ladder (tap 1 +3 mV, tap 15 -20 to -30 mV at tt), so the error is tied to the
tile's wiring rather than to mismatch. At ss_cold the drawn latch also missed the capture
edge, as in the row tile_decision. With the comparator's output drivers (commit f13b03c,
see the note on the output drivers for the drawn tile) the decisions meet it by 0.04 and
0.53 ns there, and CI on that commit reads 15 and 13 centres at tt, 12 and 12 at ss_cold and
15 and 16 at ff_hot.

The extraction also adds 42 MOSFETs a tile (dummies and input devices split into fingers),
2497 in the whole circuit against 1867, so each run took about 47 minutes instead of about
23.

The comparator's own wire and the clock's share of it were cut later (see the note on the
tile decision on the array's clock, which gives the whole-ADC figures that followed).

The rest of the fix is in the tile's floorplan: the three comparators take ``bus`` and the
tap from lanes at one edge across 87 um of the tile, and the wires of the tap and the bus
run close enough to share 18 fF. A floorplan that keeps the comparators' inputs close to
their lanes, with a grounded line between the bus and each tap, is the next cut. The rows
stay open in the list of open items until then.
