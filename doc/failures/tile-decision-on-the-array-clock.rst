Tile decision on the array's comparator clock
=============================================

In the macro the comparator clock (cclk) of all 15 drawn tiles hangs on the clock tree's
last inverter. The tile bench loaded cclk with 150 fF for the other 42 comparators, an
estimate made before the tile was drawn, and decided in 1.96 to 1.99 ns at ss_cold against
2.0 ns. Once the bench also carried the other 14 tiles' extracted cclk wire (98 fF a tile
then), the clock rose in about 1.5 ns (10 to 90 %) at ss_cold, and the drawn tile reached
no decision within the clock's high phase. On slow devices at 125 C and 1.08 V it decided
in 2.04 to 2.16 ns.

Cause
-----

The slow clock edge was only part of it. The same bench with the schematic tile, on the
same clock load, decided in 1.46 to 1.53 ns at ss_cold. The drawn comparator carried 6.9 fF
of wire on each output (``outp``, ``outn``), 4.7 to 5.1 fF on the pair's drains and 7.3 fF
on the tail, against device capacitances of a few femtofarads, so the latch regenerated
about half as fast as its schematic. Removing those capacitors from the extracted netlist
by hand gave these decisions at ss_cold, on the old clock tree:

.. list-table::
   :header-rows: 1

   * - Capacitors removed from the extraction
     - ss_cold, clock to output
   * - None
     - no decision
   * - ``outp`` and ``outn``
     - 1.67 to 1.76 ns
   * - ``xp`` and ``xn``
     - 2.14 to 2.43 ns
   * - ``tail`` and ``mid``
     - 2.26 to 2.51 ns
   * - All six
     - 1.56 to 1.59 ns

The bench's own input also limits the decision at ss_cold. The first-cut input mux moves the
held bus by only about 9 mV for the 20 mV step of its square wave, so the latch starts from
about half the intended overdrive.

Fix
---

Three changes act together:

- The comparator's outputs face their contacts outwards and share one middle slot, every
  internal node has an empty or free slot beside it, and the channels sit closer to the
  rows (doc/tile_layout.rst). ``outp`` and ``outn`` carry 5.3 fF, ``xp`` and ``xn`` 3.6 to
  3.8 fF and ``tail`` 5.6 fF.
- The clock keeps an empty slot either side in both outer channels, which takes the tile's
  cclk wire from 98 to 44 fF.
- The latch devices are shorter, M5 and M6 0.3 um (was 0.4 um) and M7 and M8 0.2 um (was
  0.3 um), and the clock tree's cclk driver is 3/6 and 8/16 um (was 2/4 and 6/12 um)
  without the 120 fF spine estimate, which the tiles' extraction now carries.

.. list-table:: Tile bench, clock to valid output (ns)
   :header-rows: 1

   * - Tile
     - tt
     - ss_cold
     - ss, 125 C, 1.08 V
     - ff_hot
   * - Before, 150 fF on cclk
     - 1.06 to 1.12
     - 1.96 to 1.99
     -
     - 0.84 to 0.89
   * - Before, array's clock load
     - 1.20 to 1.30
     - no decision
     - 2.04 to 2.16
     - 0.92 to 0.96
   * - Now, array's clock load
     - 0.93 to 1.02
     - 1.74 to 1.76
     - 1.51 to 1.66
     - 0.73 to 0.80

The shorter latch lowers the comparator's energy from 59.1 to 54.7 fJ a decision at tt,
and its offset sigma reads 7.06, 7.02 and 7.04 mV at tt, ss_cold and ff_hot over the 16
samples (7.11, 6.94 and 7.29 mV before). At the crossed corners the tile decides in at most
1.79 ns (ss_fastrc_cold).

In the whole ADC (``signoff sim signoff/alnflash.toml adc_full --corner tt,ss_cold,ff_hot
--samples 2``) the lighter clock takes the clock tree from 0.628 to 0.364 mW and the analog
power from 0.904 to 0.618 mW at tt, and the code centres hit 16 of 16 at tt and ff_hot and
13 and 14 at ss_cold (15 and 13, 12 and 12, 14 and 16 before). The trips' mean now lies
within 3 mV at tt and ff_hot but at +4.0 mV at ss_cold (-3.3 and -2.8 mV before), and the
spread reads 7.4 to 10.8 mV (7.3 to 14.0 mV before). With the faster comparator clock the
input mux's aperture spread reads 137, 118 and 32.9 ps at tt, ss_cold and ff_hot (113, 182
and 31.9 ps before) and the hold edges lead by 247 ps or more and lag by 205 ps or more.

One figure got worse. The trip_shift bench (group 0, nominal devices) now moves a trip by
up to 5.75 mV between calibration and conversion at ss_cold and 0.8 V and by up to 1.75 mV
at tt, against 2.5 and 0.75 mV before, while the trip in calibration lies closer to its tap
at 0.625 and 0.8 V at every corner (the run table). Which of the three changes causes the
larger shift was not run apart.

Attempts
--------

Each row is the tile bench with the array's clock load at ss_cold. The driver rows and the
row with the wider tail ran through ``signoff sim``. The buffer row and the last row are
copies of its deck run by hand, with the buffer or the widths written into the extracted
netlist.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - Why it was not taken
   * - cclk driver 2/4, 6/12, 18/36 um, old layout
     - no decision
     - misses
   * - cclk driver 3/6, 12/24, 48/96 um, old layout
     - no decision
     - clock-tree power up 19 % at tt
   * - cclk driver 4/8, 16/32, 64/128 um, old layout
     - 2.06 to 2.23 ns
     - misses, and more power still
   * - A clock buffer in each tile (1/2 and 3/6 um), first layout change
     - 1.91 to 1.93 ns
     - clock-tree power up 25 % at tt (tile bench, 786 against 628 uW)
   * - Tail devices M1 and M2 twice as wide, first layout change
     - 1.74 to 1.81 ns
     - energy 63.8 fJ at tt, offset sigma 7.61 mV at ff_hot
   * - M2 twice as wide, with the shorter latch and a 4/8, 12/24 um driver
     - 1.80 to 1.84 ns
     - the comparator's solver trip reads 0.209 mV at tt against 0.2 mV (energy 60.35 fJ
       without the shorter latch)

The first layout change alone gave 2.13 to 2.17 ns at ss_cold and 1.84 to 1.96 ns at 125 C.

Status
------

Met at every locked and crossed corner. The rows tile_decision and tile_decision_ss_hot
guard it.
