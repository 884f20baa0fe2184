Drawn tile decides too slowly at ss_cold
========================================

With the compact comparator, ``signoff run signoff/alnflash_tile.toml`` meets the tile
row at tt (1.11 to 1.60 ns) and ff_hot (0.92 to 1.24 ns) but reads 2.10 to 2.69 ns at
ss_cold against 2.0 ns. The schematic tile reads 1.10 to 1.56 ns there
(``signoff sim signoff/alnflash_tile.toml tile --corner ss_cold --schematic``), so the
drawn wire may cost at most 0.44 ns of the rising decision.

The ss_cold deck written by ``signoff sim signoff/alnflash_tile.toml tile --corner
ss_cold``, with and without ``--schematic``, was run by hand in ngspice with only the
square wave about the trip and the comparator's inner nodes saved. For a rising decision
the times from the comparator clock to half swing are:

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic (ns)
     - Drawn (ns)
   * - ``outp`` falls
     - 0.59
     - 0.96
   * - ``decide_p`` rises
     - 0.95
     - 1.59
   * - ``qb`` falls
     - 1.05
     - 1.81
   * - ``q`` (``d0``) rises
     - 1.56
     - 2.64

Each stage is slower, and most of the added time lies in the latch. Its inverters on the
outputs (M13 and M14, 0.2 and 0.3 um) drive 2.5 to 3.1 fF of wire, and the 0.2 um PMOS
M19 raises ``q`` against 10.6 to 14.1 fF of wire on top of the 15 fF that the bench puts
on each decision line outside the tile. With the schematic's latch stage times after the
drawn core, the rising decision would still take about 1.9 ns, so the row needs both a
latch drawn much closer to the core, with a shorter path to the decision lines, and a
core with less wire than the 4.6 to 6.6 fF it now carries, or a stronger latch in the
comparator schematic.
