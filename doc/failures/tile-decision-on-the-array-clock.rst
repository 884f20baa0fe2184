Tile decision on the array's comparator clock
=============================================

In the macro the comparator clock (cclk) of all 15 drawn tiles hangs on the clock tree's
last inverter (6 um NMOS, 12 um PMOS). The tile bench loaded cclk with 150 fF for the
other 42 comparators, an estimate made before the tile was drawn, so its clock rose in
about 0.34 ns at ss_cold and the tile decided in 1.96 to 1.99 ns against 2.0 ns. The
extraction puts 98 fF of wire on cclk in every tile, so the real load is about 1.5 pF, and
in the analog core at ss_cold the clock rises in about 1.5 ns (10 to 90 %).

The tile bench now adds the cclk wire of the other 14 tiles (14 times 98 fF), and the
aperture bench adds the wire of all 15 tiles on cclk and on the bus (98 and 53 fF a tile).
The tile bench leaves the other tiles' bus wire out, because the first-cut input mux
cannot move 0.8 pF more by 20 mV within one track phase near 0.6 V at ss_cold, so the
10 mV overdrive could not be set. A version that scaled the input swing and moved its
centre until the held bus met the overdrive did not converge within four passes, since the
mux's tracking depends on both.

With the array's clock load (``signoff sim signoff/alnflash.toml tile``):

.. list-table:: Tile bench, clock to valid output
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ss, 125 C, 1.08 V
     - ff_hot
   * - 150 fF on cclk, as before
     - 1.06 to 1.12 ns
     - 1.96 to 1.99 ns
     -
     - 0.84 to 0.89 ns
   * - Array's clock load
     - 1.20 to 1.30 ns
     - no decision within the high phase
     - 2.04 to 2.16 ns
     - 0.92 to 0.96 ns

At ss_cold the comparators' kick moves the held bus by about 10 mV while the slow clock
rises, and the outputs do not fall within the clock's high phase on the cycles below the
trip, so the bench finds no falling decision. The row tile_decision_ss_hot holds the case at
125 C on the ss corner's own passives.

Attempts
--------

Each attempt resized the cclk driver chain of the clock tree (predriver, driver stage, last
inverter, NMOS and PMOS widths) and removed the clock tree's 120 fF spine estimate, which
the drawn tiles' extraction now carries.

.. list-table::
   :header-rows: 1

   * - Driver chain
     - ss_cold
     - ss, 125 C, 1.08 V
     - Clock-tree power at tt (aperture bench)
   * - 1/2, 2/4, 6/12 um with 120 fF (present)
     - no decision
     - 2.04 to 2.16 ns
     - 0.629 mW
   * - 2/4, 6/12, 18/36 um
     - no decision
     - 1.91 to 2.02 ns
     -
   * - 3/6, 12/24, 48/96 um
     - no decision
     - 1.81 to 1.94 ns
     - 0.746 mW (+19 %)
   * - 4/8, 16/32, 64/128 um
     - 2.06 to 2.23 ns
     - 1.79 to 1.91 ns
     -

None meets the row at ss_cold, and the larger drivers raise the clock tree's power, whose
row is already missed, by more than a tenth, so none was taken.

Status
------

Open (rows tile_decision and tile_decision_ss_hot in signoff/pending). A sharp clock edge
at each comparator needs the clock distributed over the array, with a local buffer in each
tile driving its own three comparators, so that the spine carries 15 buffer inputs in place
of 45 clock inputs and their branches. That changes the drawn tile, its extraction and the
whole ADC, and is the next step.
