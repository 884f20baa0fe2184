Comparator offset sigma above its target
========================================

The first cut of the comparator had an input-referred offset sigma of 10.0 mV at tt over
16 seeds against at most 7.5 mV. A wider input pair (2 um by 0.5 um) with a wider tail
gave 9.0 mV, and longer cross-coupled devices (0.2 um) gave 8.9 mV, so the pair area
alone did not set it.

Cause
-----

The kit draws, for every device, a threshold shift of 3.9 mV um / sqrt(WL) (NMOS) or 2.2
mV um / sqrt(WL) (PMOS), a mobility factor of 0.5 % / sqrt(WL) (NMOS) or 0.33 % (PMOS),
and width and length shifts of 4 nm and 2 nm whatever the size. To see which devices set
the offset, hand-run copies of the testbench's binary search (12 steps, nominal models,
ngspice -b) were repeated with one device changed at a time: its gate offset by 10 mV
through a series source, its width 5 % wider or its length 10 nm longer. Each shift of
the trip, scaled by the kit's sigma for that device and taken for both devices of a
pair, gives that pair's share of the offset. The shares add in squares.

.. list-table:: Offset at tt by device pair, in mV
   :header-rows: 1

   * - Devices
     - First-cut sizes
     - Share
     - New sizes
     - Share
   * - Input pair
     - 1.4 by 0.5 um
     - 6.7
     - 1.4 by 0.5 um
     - 6.6
   * - Cross-coupled NMOS
     - 0.6 by 0.13 um
     - 6.8
     - 1.0 by 0.4 um
     - 2.3
   * - Cross-coupled PMOS
     - 0.4 by 0.13 um
     - 1.1
     - 0.4 by 0.3 um
     - 0.8
   * - Output reset and pair-drain clear PMOS
     - 0.3 by 0.13 um
     - 0.9
     - 0.3 by 0.13 um
     - 0.6
   * - Output inverters (capacitance on the core outputs)
     - 0.3 and 0.45 by 0.13 um
     - 1.0
     - 0.2 and 0.3 by 0.13 um
     - 0.8
   * - Sum in squares
     -
     - 9.7
     -
     - 7.1

The first-cut column uses the first cut's core sizes behind the plain clock gate, with a
2 um tail and a 2 um enable device in series. The cross-coupled NMOS contributed as much
as the input pair. Their threshold sigma is 14 mV each at 0.6 by 0.13 um, and a
threshold step on one of them moves the trip by only 0.34 of that step, because the pair
integrates the input only until its drains have fallen by about one threshold. With the
wide tail, the pair ran at a high overdrive and gave little gain ahead of the latch.

The input pair cannot simply grow, because the kick on the held bus grows with its area.
In the final state of a decision both pair devices are fully on, with their drains and
sources near ground, so the channel charge taken from the bus scales with the gate area.
A 1.4 by 0.55 um pair kicked the bus by 4.35 mV at tt against the first cut's 4.10 mV.
Longer and narrower pairs of more area (0.8 by 1.2 um) appeared to kick less when the bus
was read 1.3 ns after the clock edge, but they were still pulling the bus down then. Over
the whole high phase they kicked 4.8 mV. The testbench now reads the kick at the deepest
point of the high phase (6.1 to 8.6 ns), which gives 4.10 mV at tt, 2.87 mV at ss_cold
and 5.90 mV at ff_hot for the first cut.

An earlier prototype with a 2.4 by 0.4 um pair gave 4.7 mV over 12 seeds on another
testbench. Its pair of 0.96 um2 alone gives about 5.6 mV, and 12 samples fix a sigma only
to about 20 %, so that figure does not contradict the shares above.

Fix
---

The cross-coupled NMOS are now 1.0 by 0.4 um, five times the area, and the cross-coupled
PMOS 0.4 by 0.3 um. The tail is narrowed to 0.4 um with a 0.4 um enable device in
series, so the pair runs at a lower overdrive and a threshold step on the cross-coupled
NMOS moves the trip by 0.26 of that step. The input pair stays at 1.4 by 0.5 um, where
the kick is 4.04 mV at tt. Its own threshold mismatch (6.6 mV) now sets most of the
offset, and the decision at ss_cold takes 1.15 ns against 1.5 ns.

The aim of 6 mV is out of reach with a kick no larger than the first cut's. The other
devices leave 2.6 mV in squares, so the pair alone would have to be within 5.4 mV, which
needs about 1.04 um2 of gate and about 1.5 times the kick.

Results
-------

The table gives the offsets from the testbench's search (eight steps over plus and minus
32 mV) on 16 seeded mismatch samples at each corner. You can repeat them with:

.. code-block:: bash

   signoff sim signoff/alnflash.toml comparator --corner tt --samples 16 -j 2
   signoff sim signoff/alnflash.toml comparator --corner ss_cold --samples 16 -j 2
   signoff sim signoff/alnflash.toml comparator --corner ff_hot --samples 16 -j 2

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma over 16 samples
     - Mean
     - Latch memory errors
   * - tt
     - 6.96 mV
     - 2.45 mV
     - 0
   * - ss_cold
     - 6.94 mV
     - 1.98 mV
     - 0
   * - ff_hot
     - 7.04 mV
     - 3.20 mV
     - 0

Sixteen samples fix a sigma to about 18 %. A hand-run search (ten steps over plus and
minus 40 mV) on seeds 1 to 64 at tt gave 7.33 mV, and the device shares above sum to
7.1 mV, so the design sits about 0.2 to 0.4 mV inside 7.5 mV. Another draw of 16 samples
can land above it.
