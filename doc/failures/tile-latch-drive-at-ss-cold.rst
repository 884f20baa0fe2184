Output drivers for the drawn tile at ss_cold
============================================

The comparator's output latch now has its own drivers. Each decision node feeds an
inverter (M26 and M27 on ``decide_p``, M28 and M29 on ``decide_n``), and the PMOS M30
raises ``q`` from ``decide_pb`` while M31 raises ``qb`` from ``decide_nb``. ``q`` therefore
rises without waiting for ``qb`` to fall, and the keepers M19 to M22 stay at their old
sizes, so no wide device fights another. The other sizes changed as follows.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (um)
     - Now (um)
     - Reason
   * - M13, M15
     - 0.2
     - 0.15
     - less crowbar while the losing output dips
   * - M14, M16
     - 0.3
     - 0.85
     - the decision node rises earlier in the slow fall of the output
   * - M17
     - 0.6
     - 0.3
     - clears ``qb`` only, less load on ``decide_p``
   * - M18
     - 0.6
     - 1.2
     - pulls ``q`` and its line down
   * - M25
     - 0.6
     - 0.4
     - less drain on ``q``, still beats M19
   * - M26, M28
     - new
     - 0.4, 0.3
     - pull the driver gates down
   * - M27, M29
     - new
     - 0.2
     - turn the drivers off in the low phase
   * - M30, M31
     - new
     - 1.0, 0.8
     - raise ``q`` and ``qb``

In the layout each decision keeps to its own side of the core: M26, M27 and M30 stand left
of M17, M13 and M14, and M28, M29 and M31 right of M15, M16 and M18. M30's drain reaches
the decision line by its own jumper. The tile is 145.0 um wide in place of 133.0 um
(comparators of 33.0 um in place of 29.0 um), and its height of 42.0 um, the pitch along
the ladder, is unchanged.

Results
-------

``signoff run signoff/alnflash_tile.toml -j 1`` gives DRC 0 errors, an LVS match, the
planted fault caught, 874 fF of wiring and:

.. list-table::
   :header-rows: 1

   * - Corner
     - tile_decision (ns)
     - Trip below the tap (mV)
   * - tt
     - 1.05 to 1.12
     - 21
   * - ss_cold
     - 1.96 to 1.98
     - 15
   * - ff_hot
     - 0.84 to 0.89
     - 23

The row is met at every corner, at ss_cold by 15 ps. The run ends FAIL only because the
pending row for tile_decision no longer has anything to cover.

``signoff sim signoff/alnflash.toml comparator --corner tt,ss_cold,ff_hot`` gives:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - comparator_decision (ns, at most 1.5)
     - 0.61
     - 0.98
     - 0.50
   * - comparator_energy (fJ, at most 60 at tt)
     - 59.1
     - 40.5
     - 109.4
   * - comparator_gated (fJ, at most 10 at tt)
     - 5.23
     - 3.91
     - 7.19
   * - comparator_gated_state, comparator_powerup_state
     - 1, 1
     - 1, 1
     - 1, 1
   * - comparator_solver_trip (mV, at most 0.2)
     - 0.055
     - 0.012
     - 0.066

The latch memory check of the same bench reads no error at any corner. The energy row
holds by 0.9 fJ, so you cannot widen M14, M16 or the drivers further without taking energy
from elsewhere. At ff_hot a decision now costs 109 fJ against 81 fJ before.

``signoff sim signoff/alnflash.toml offset --corner tt,ss_cold,ff_hot --samples 16 -j 1``
gives an offset sigma of 7.11, 6.94 and 7.29 mV, against 6.98, 6.91 and 7.10 mV before
and a limit of 7.5 mV.

Where the time goes
-------------------

The ss_cold deck of the tile run was run by hand in ngspice with only the square wave about
the trip (15 mV below the tap). From the comparator clock to half swing, comparator 0
gives:

.. list-table::
   :header-rows: 1

   * - Rising decision
     - ns
     - Falling decision
     - ns
   * - ``outp`` falls
     - 1.01
     - ``outn`` falls
     - 1.04
   * - ``decide_p`` rises
     - 1.54
     - ``decide_n`` rises
     - 1.69
   * - ``decide_pb`` falls
     - 1.75
     - ``q`` (``d0``) falls
     - 1.97
   * - ``q`` (``d0``) rises
     - 1.96
     -
     -

The latch now takes about 0.95 ns after the core output, against 1.68 ns before. What
remains is mostly the half nanosecond from the core output to the decision node. The
output falls slowly below half swing, and the inverter's PMOS conducts only once it is near
the middle of the supply, while the losing output dips to about half the supply too, so
the inverter cannot trip earlier without letting both decisions rise. A faster figure needs
a core with less wire on ``outp`` and ``outn`` (6.9 fF each) or a stronger regeneration in
the core, both of which bear on the offset row.

Attempts that failed
--------------------

Widening the ratioed latch in place (M17 and M18 to 1.6 um, M19 and M21 to 1.0 um, M13 to
M16 to 0.3 and 1.2 um, M25 to 1.6 um) raised comparator_energy at tt to 85.0 fJ, because
the wide keepers fight M17 and M18 at every decision. Run by hand on the old extracted
tile with only these sizes changed, the ss_cold deck still took 1.91 ns for the rising
decision, with no room left for the wire of the wider devices.

The new devices were first drawn at the right end of the rows, with the drivers in a row of
their own beyond the NMOS row, and the tile grew to 154 um. ``decide_p`` then ran across
the core in the middle channel beside ``outn`` and put 1.8 fF on it alone
(``signoff extract signoff/alnflash_tile.toml tile``). In ``signoff run
signoff/alnflash_tile.toml -j 1`` every trip lay at the lowest step of the search, the
outputs did not follow the square wave at tt and ff_hot, and ss_cold read 2.16 to 2.36 ns.
Turning the gates of M26 and M27 to the outer channels kept ``decide_p`` away from the
outputs, but it still crossed the comparator twice and carried 17.3 fF, and the tile grew
to 160 um. ``signoff sim signoff/alnflash_tile.toml tile --corner ss_cold`` then read 2.08
to 2.47 ns.
