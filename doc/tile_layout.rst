Comparator tile layout
======================

The tile is drawn by ``layout/tile.tcl``, a Magic script that places the kit's device
generators and joins them with painted wires. ``make layout`` (part of ``make all``) runs it
in batch and writes ``build/layout/tile.gds``, then ``layout/add_extblock.py`` adds the
EXTBlock layer over the rppd bodies, which Magic leaves out of its GDS and the kit's LVS
needs. The tap switch sizes are parameters at the top of the script and must follow the
tap_switch schematic.

.. image:: tile_layout.png

The picture leaves out the capacitor plates and the top metal. It is made by
``$PYTHON_EXE scripts/tile_layout_png.py`` from the GDS.

Floorplan
---------

The tile is 145.0 um wide and 42.0 um high, so a column of 20 tiles along the ladder is
840 um high. Tile j's upper edge abuts tile j+1's lower edge. Every through line is a
Metal4 line over the full height at the same x, and the ladder line leaves the upper edge
(``top``) at the x where it enters the lower edge (``bot``).

.. list-table::
   :header-rows: 1

   * - Block
     - x (um)
     - y (um)
   * - Lanes of ``vssa``, ``bus``, ``vdda``, ``cclk`` and the tap line to the inputs
     - 0.7 to 5.2
     - 0 to 42.0
   * - Comparators 0, 1 and 2, 33.0 um each
     - 5.8 to 104.8
     - 0.8 to 23.0
   * - Tap switches (five transmission gates)
     - 106.3 to 125.2
     - 0.8 to 32.1
   * - Ladder units, stacked from ``bot`` up at a 4.12 um pitch
     - 125.8 to 137.8
     - 8.1 to 24.3
   * - Decoupling capacitor (Metal5 and TopMetal1, over the switches and units)
     - 106.6 to 144.3
     - 0.6 to 38.3
   * - Side lines to the logic (``d0`` to ``d2``, ``en0`` to ``en2``, ``s``, ``sb``)
     - 0 to 135.0
     - 32.7 to 40.7

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``bot``, ``top``
     - Metal4
     - x = 135.02, lower and upper edge
   * - ``vssa``, ``bus``, ``vdda``, ``cclk``
     - Metal4
     - x = 1.0, 2.0, 3.0, 4.0, through
   * - ``vssa``, ``vdda`` (second pair, joined inside the tile)
     - Metal4
     - x = 107.1, 108.0, through
   * - ``qs0`` to ``qs3``, ``qsb0`` to ``qsb3``, ``dac``
     - Metal4
     - x = 108.9 to 116.1 in steps of 0.9, through
   * - ``d2``, ``d1``, ``d0``
     - Metal3
     - left edge, y = 32.73, 34.23, 35.73
   * - ``en2``, ``en1``, ``en0``, ``sb``, ``s``
     - Metal3
     - left edge, y = 37.23 to 39.23 in steps of 0.5

Each block is a row of NMOS devices and a row of PMOS devices, with a substrate tap strip
below and a well tap strip above. Each contact is taken by a short Metal2 stub to a
Metal3 track in the channel next to it, and Metal4 jumpers join the tracks of a net in
different channels. Devices with fingers narrower than 0.58 um are drawn without the
generator's vias and get their own Metal1 tab and via, because the generator's vias break
the Metal1 and Via1 spacing there.

The comparator has three channels: below the NMOS row, between the rows and above the
PMOS row. The StrongARM devices (M1 to M12 and the dummies) face their sources and drains
to the middle channel and their gates outwards, while the latch, the clock gate and the
output drivers (M13 to M31) face their gates to the middle. The nodes ``xp``, ``xn`` and
``tail`` therefore never leave the middle channel, and ``outp`` and ``outn`` leave it
only through one jumper each to the cross-coupled gates of M5, M6, M7 and M8. A track runs
only over the span of its own stubs and jumper, so a slot of the channel carries a latch
net wherever the core's net in that slot does not reach. The script stops with an error
when two stubs of different nets come closer than the Metal2 spacing, measured across the
diagonal where their pads meet corner to corner, and joins stubs of one net that meet a
track less than 0.6 um apart with one via and a Metal2 bar.

The channels sit as close to the rows as the Metal2 area and spacing rules allow, because
every jumper and most stubs cross the gaps. The NMOS row stands 0.3 um above the last
lower slot and the first middle slot is level with the top of the tallest NMOS device.
The PMOS row stands 0.2 um above the last middle slot, and the first upper slot 0.1 um
above the PMOS row.

.. list-table::
   :header-rows: 1

   * - Channel
     - Tracks, from the bottom up
   * - Below the NMOS row
     - latch nets, ``vss``, empty, ``clk``, empty, ``vss``, ``inn``, ``inp``, ``vss``,
       empty, ``outp``, ``en``, ``outn``
   * - Between the rows
     - ``tail``, ``vss``, empty, ``xn``, free, ``xp``, free, ``outp`` left and ``outn``
       right, free, ``vdd``
   * - Above the PMOS row
     - ``outp``, empty, ``outn``, empty, ``vdd``, empty, ``clk``, empty, ``vdd``, latch nets

The supplies, the clock, the bus (``inp``) and the tap line (``inn``) run through all
three comparators and are tapped at the lanes. The slots marked free are empty over the
core and carry latch nets beside it, and the empty ones carry nothing. The latch PMOS
devices M19, M21 and M23 sit straight above M20, M22 and M24, whose gates they share, so
that their gate stubs meet.

Each decision keeps to its own side of the core. M26, M27 and the driver M30 stand left
of M17, M13 and M14, so that ``decide_p`` and ``decide_pb`` never cross the core, and
M28, M29 and M31 stand right of M15, M16 and M18 for ``decide_n``. The drain of M30 is
``q``, but it has its own jumper straight up to the decision line, which passes over it on
the way to the left edge, so that ``q`` needs no track across the core. ``decide_p`` has
its jumper midway between M17 and M13 and ``decide_pb`` at M30, 2.9 um apart, and likewise
``decide_n`` and ``decide_nb`` on the right. Side by side at 1.3 um the two jumpers of a
decision coupled 0.9 to 1.1 fF, which counts twice because the nets swing against each
other. The NMOS row starts 2.3 um into the comparator, because left of the centre the
PMOS row gained two devices and the NMOS row only one.

Matching
--------

The three comparators are drawn by one procedure at a 33.0 um pitch in the same
orientation, so they see the same wiring. The core is mirrored about the gap between M5
and M6 (and between M7 and M8 above), with M5, M7, M9 and M11 on the left and their
partners on the right. The
input pair (M3, M4, 1.4/0.5 um each) is split into halves of 0.7 um and placed as dummy,
M3, M4, M5, M6, M4, M3, dummy, a common centroid on one axis with the cross-coupled pair
in the middle, so that the gates of M5 and M6 meet their outputs at the centre. The
dummies have gate, source and drain on ``vssa``.

Each track of ``xp``, ``xn``, ``outp`` and ``outn`` is drawn over the union of its own
span and the mirror image of its partner's, so both halves carry equal track lengths.
M5 to M8 face their output contacts outwards, and each output's jumper stands 1.3 um from
the centre on its own side, over its own contacts in M5 and M7 (or M6 and M8). ``outp``
and ``outn`` then share one middle slot without meeting, and cross only in the short
pieces to the cross-coupled gates, which lie in the outer channels with an empty slot
between them. ``outn`` takes the slot nearer the NMOS row and ``outp`` the one nearer the
PMOS row, so the two carry the same wire. Over the core ``xn``, ``xp`` and the outputs
have an empty or free slot on either side, and ``tail`` lies lowest, beside ``vss``. The
clock and the bus lie in the outer channels, separated from the output tracks by supply
tracks, and never run beside an internal node. The clock keeps an empty slot either side,
which takes the tile's ``cclk`` wire from 98 to 44 fF, so that the clock tree's last
inverter edges the array's clock fast enough at ss_cold. No decision node runs beside an output
track over the core. A ``decide_p`` track there put 1.8 fF on ``outn`` alone, and the
bench then found every trip at the lowest step of its search. The side lines ``d0`` to
``d2`` keep two empty tracks either side, because each runs for most of the tile and its
wire sets how fast ``q`` moves.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn
   * - Comparator devices (31 in each of three)
     - 99, with M3 and M4 drawn as two halves each
   * - Input pair dummies
     - 6
   * - Tap switch transmission gates (24 um, four fingers)
     - 10
   * - rppd units (10 by 0.92 um), cap_cmim (36.5 by 36.5 um)
     - 4 and 1

Verification
------------

``signoff run signoff/alnflash_tile.toml`` judges the tile on its own, with the bench
``benches/tile.sp`` around the extracted netlist. The ladder, clock tree and input mux of
that bench stay schematics. The run also applies
``tests/faults/tile_pair_gate_on_bus.patch``, which draws one half of the input pair with
its gate on the bus, rebuilds the layout and expects LVS to fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (the kit's KLayout deck)
     - 0 errors
   * - LVS (Magic and netgen against ``spice/tile.spice``)
     - match
   * - Extraction (``signoff extract signoff/alnflash_tile.toml tile``)
     - 795 fF of wiring
   * - Planted fault (input pair gate on the bus)
     - caught by LVS
   * - tile_decision at tt
     - 0.93 to 1.02 ns, trip 17 mV below the tap
   * - tile_decision at ff_hot
     - 0.73 to 0.80 ns, trip 17 mV below the tap
   * - tile_decision at ss_cold
     - 1.74 to 1.76 ns, trip 11 mV below the tap
   * - tile_decision_ss_hot (``signoff/alnflash.toml``, ss at 125 C and 1.08 V)
     - 1.51 to 1.66 ns, trip 17 mV below the tap

The three comparators carry the same wire within 0.1 fF. For comparator 0 the extraction
gives, summed over every capacitor on the net:

.. list-table::
   :header-rows: 1

   * - Node
     - Wire (fF)
   * - ``xp``, ``xn``
     - 3.76, 3.58
   * - ``outp``, ``outn``
     - 5.33, 5.30
   * - ``tail``, ``mid``
     - 5.59, 1.21
   * - ``decide_p``, ``decide_n``
     - 3.25, 3.14
   * - ``decide_pb``, ``decide_nb``
     - 2.21, 3.50
   * - ``cclk`` (the whole tile, with its through line)
     - 43.6
   * - ``d0``, ``d1``, ``d2`` (with the side lines)
     - 12.4, 14.2, 16.1

``xp`` and ``xn`` have tracks of equal length, but the input pair is not mirrored
between them (``xp`` drains its outer halves, ``xn`` its inner ones), and the extraction
gives ``xp`` 0.18 fF more.

The tile's own wires come from the extraction, so ``spice/tile.spice`` holds no estimated
loads. The select, decision and enable lines to the logic and the DAC line share carry
their estimates in ``spice/array.spice``, and the tile bench adds the same loads outside
the tile.
