Crossed corners
===============

The locked corners pair slow transistors with slow passives at the low supply and cold,
and fast with fast at the high supply and hot. The specification's ranges allow the
crossings as well, so each block's shortest bench was run once, outside CI, at the corners
below. They live in crossed/alnflash_crossed.toml, which includes the project's
configuration and adds only corners, and ``make crossed-corners`` runs them (the offset
rows with ``signoff sim crossed/alnflash_crossed.toml offset --corner ... --samples 16``).
Every corner is at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors and capacitors
     - Temperature
   * - ss_fastrc_cold
     - ss
     - bcs
     - -40 C
   * - ss_fastrc_hot
     - ss
     - bcs
     - 125 C
   * - ff_slowrc_cold
     - ff
     - wcs
     - -40 C
   * - ff_slowrc_hot
     - ff
     - wcs
     - 125 C
   * - ff_fastrc_hot_low
     - ff
     - bcs
     - 125 C
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf or fs
     - typical
     - -40 or 125 C

The kit's sf and fs corners apply to the comparator and the switches (comparator, offset,
aperture and dac benches).

Comparator
----------

.. list-table:: comparator and offset benches
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Energy (fJ)
     - Gated (fJ)
     - Offset sigma, 16 samples (mV)
     - Latch states and memory
   * - ss_fastrc_cold
     - 1.093
     - 36.0
     - 4.12
     - 6.91
     - held, 0 errors
   * - ss_fastrc_hot
     - 1.113
     - 41.5
     - 4.31
     - 7.26
     - held, 0 errors
   * - ff_slowrc_cold
     - 0.637
     - 42.5
     - 4.64
     - 7.12
     - held, 0 errors
   * - ff_slowrc_hot
     - 0.719
     - 52.2
     - 4.95
     - **7.63**
     - held, 0 errors
   * - ff_fastrc_hot_low
     - 0.717
     - 52.2
     - 4.95
     - **7.63**
     - held, 0 errors
   * - sf_cold
     - 0.851
     - 38.9
     - 4.45
     - 6.94
     - held, 0 errors
   * - sf_hot
     - 0.877
     - 46.1
     - 4.64
     - 7.28
     - held, 0 errors
   * - fs_cold
     - 0.807
     - 38.9
     - 4.29
     - 7.12
     - held, 0 errors
   * - fs_hot
     - 0.878
     - 46.1
     - 4.55
     - **7.59**
     - held, 0 errors

The decision stays within 1.5 ns, and the gated-off and power-up states hold everywhere.
The offset sigma rises with temperature at the low supply and reaches 7.59 to 7.63 mV at
125 C and 1.08 V, against 7.5 mV (7.10 mV at the locked ff_hot corner, 1.32 V). Sixteen
samples fix a sigma only to about 18 %, but the rise is the same on every hot corner. A
longer input pair would answer it, at the cost of a larger kick on the held bus. The case is
open in signoff/pending.

Power-on reset and ladder
-------------------------

.. list-table:: por and ladder benches
   :header-rows: 1

   * - Corner
     - Releases, 100 ns and 1 ms ramps
     - Release on 1 ms (V)
     - States 1 to 4
     - Power cycle
     - Ladder Thevenin (ohm)
   * - ss_fastrc_cold
     - 1, 1
     - 0.991
     - 1 each
     - 2
     - 580
   * - ss_fastrc_hot
     - **0, 0**
     - never
     - **0 each**
     - **0**
     - 571
   * - ff_slowrc_cold
     - 1, 1
     - 0.685
     - 1 each
     - 2
     - 674
   * - ff_slowrc_hot
     - 1, 1
     - 0.751
     - 1 each
     - 2
     - 668
   * - ff_fastrc_hot_low
     - 1, 1
     - 0.904
     - 1 each
     - 2
     - 571

The power-on reset never releases at slow transistors with fast passives at 125 C: its
threshold sits at 1.27 V there. The cause and the tries are in the note on the power-on
reset threshold at crossed corners, and the case is open in signoff/pending.
