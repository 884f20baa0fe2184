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

Input path
----------

The aperture bench runs the first-cut input mux, which the core still uses.

.. list-table:: aperture bench
   :header-rows: 1

   * - Corner
     - Aperture spread (ps)
     - Pedestal difference (mV)
     - Hold lead (ps)
     - Hold lag (ps)
   * - ss_fastrc_cold
     - **686**
     - **-4.42**
     - 353
     - 411
   * - ss_fastrc_hot
     - **293**
     - **-3.90**
     - 367
     - 406
   * - ff_slowrc_cold
     - **213**
     - **-2.91**
     - 227
     - 260
   * - ff_slowrc_hot
     - **93**
     - **-2.47**
     - 234
     - 257
   * - ff_fastrc_hot_low
     - **90**
     - **-2.78**
     - 234
     - 257
   * - sf_cold
     - **441**
     - **-3.51**
     - 275
     - 324
   * - sf_hot
     - **161**
     - **-2.95**
     - 281
     - 317
   * - fs_cold
     - **406**
     - **-3.78**
     - 295
     - 332
   * - fs_hot
     - **142**
     - **-3.31**
     - 306
     - 329

The first-cut mux misses the aperture and pedestal rows at every crossed corner, as it does
at the locked ones (101 to 653 ps and -2.2 to -4.0 mV there), and is worst at slow and cold
transistors, where its transmission gates' resistance changes most with level. The hold
edges keep more than 100 ps everywhere. The bootstrapped legs that the plan asks for are
open in signoff/pending with their three recorded tries.

Drawn tile
----------

The tile bench on the extraction of the drawn tile, from
``signoff sim crossed/alnflash_crossed.toml tile --corner ...``, against 2.0 ns:

.. list-table:: tile bench, extracted tile
   :header-rows: 1

   * - Corner
     - Decision, clock to output (ns)
   * - ss_fastrc_cold
     - **2.01 to 2.75**
   * - ss_fastrc_hot
     - **1.86 to 2.68**
   * - ff_slowrc_cold
     - 1.01 to 1.44
   * - ff_slowrc_hot
     - 1.26 to 1.53
   * - ff_fastrc_hot_low
     - 1.24 to 1.54

With slow transistors the drawn latch misses the row at both ends of the temperature range,
as at ss_cold (2.10 to 2.69 ns). The cause is in the note on the drawn tile's decision at
ss_cold, and the row is open in signoff/pending.

DAC path and select drivers
---------------------------

The dac bench with one firing a step, against 0.1 mV for both residuals and 1.32 V for the
largest oxide voltage of a boosted device. The line's level above VDD is the selected
lines' lowest and highest at the read, and the rise is from the input to VDD plus 0.3 V.

.. list-table:: dac bench
   :header-rows: 1

   * - Corner
     - Residual, selected tap (mV)
     - Residual, own tap (mV)
     - Two cycles a step (mV)
     - Line above VDD (V)
     - Rise (ns)
     - Oxide (V)
   * - ss_fastrc_cold
     - **2.88**
     - **3.72**
     - 0.377
     - 0.314 to 0.326
     - 1.3
     - 1.11
   * - ss_fastrc_hot
     - **0.312**
     - **0.819**
     - 0.39
     - 0.373 to 0.406
     - 1.23
     - 1.10
   * - ff_slowrc_cold
     - **0.350**
     - **0.828**
     - 0.373
     - 0.387 to 0.397
     - 0.774
     - 1.10
   * - ff_slowrc_hot
     - **0.143**
     - **0.768**
     - 0.291
     - 0.44 to 0.464
     - 0.764
     - 1.10
   * - ff_fastrc_hot_low
     - **0.123**
     - **0.577**
     - 0.247
     - 0.416 to 0.445
     - 0.757
     - 1.10
   * - sf_cold
     - **0.875**
     - **1.42**
     - 0.218
     - 0.335 to 0.348
     - 1.03
     - 1.11
   * - sf_hot
     - **0.400**
     - **0.831**
     - 0.163
     - 0.395 to 0.421
     - 0.979
     - 1.10
   * - fs_cold
     - **0.961**
     - **1.21**
     - 0.200
     - 0.371 to 0.384
     - 0.972
     - 1.14
   * - fs_hot
     - **0.265**
     - **0.668**
     - 0.180
     - 0.429 to 0.457
     - 0.943
     - 1.10

Both residuals miss at every crossed corner, as at the locked corners, and are worst with
slow transistors and fast passives in the cold (2.88 and 3.72 mV), where the pass devices
are weakest. The select drivers lift their lines 0.31 to 0.46 V above VDD and keep every
boosted device within 1.14 V, since every crossed corner is at 1.08 V. The line rises
within 1 ns except with slow transistors (1.23 and 1.30 ns) and at sf_cold (1.03 ns). The
rows are open in signoff/pending.

Summary
-------

At the crossed corners these fail: the power-on reset never releases at ss_fastrc_hot;
the comparator's offset sigma reaches 7.59 to 7.63 mV at 125 C and 1.08 V against 7.5 mV;
the drawn tile decides in up to 2.75 ns with slow transistors against 2.0 ns; and the first-cut
input mux and the DAC path miss their rows everywhere, as at the locked corners. The
comparator's decision, energy and states, the ladder, the hold edges and the select
drivers' oxide voltages hold at every crossed corner. Each case is listed in
signoff/pending.

