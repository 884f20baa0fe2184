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

The comparator with its output drivers (31 devices, commit f13b03c), from
``signoff sim crossed/alnflash_crossed.toml comparator --corner ...`` and the same for
``offset`` with ``--samples 16``:

.. list-table:: comparator and offset benches
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Energy (fJ)
     - Gated (fJ)
     - Offset sigma, 16 samples (mV)
     - Latch states and memory
   * - ss_fastrc_cold
     - 0.976
     - 40.5
     - 3.91
     - 6.95
     - held, 0 errors
   * - ss_fastrc_hot
     - 0.972
     - 47.7
     - 4.06
     - 7.39
     - held, 0 errors
   * - ff_slowrc_cold
     - 0.568
     - 48.0
     - 4.36
     - 7.25
     - held, 0 errors
   * - ff_slowrc_hot
     - 0.617
     - 73.4
     - 4.72
     - **7.88**
     - held, 0 errors
   * - ff_fastrc_hot_low
     - 0.618
     - 72.5
     - 4.72
     - **7.93**
     - held, 0 errors
   * - sf_cold
     - 0.772
     - 43.3
     - 4.20
     - 7.01
     - held, 0 errors
   * - sf_hot
     - 0.770
     - 61.0
     - 4.39
     - **7.52**
     - held, 0 errors
   * - fs_cold
     - 0.710
     - 44.0
     - 4.06
     - 7.15
     - held, 0 errors
   * - fs_hot
     - 0.748
     - 55.8
     - 4.29
     - **7.83**
     - held, 0 errors

The decision stays within 1 ns, and the gated-off and power-up states hold everywhere. The
energy row is stated at typical (59.1 fJ), and at 125 C a decision costs up to 73.4 fJ. The
offset sigma rises with temperature at the low supply and reaches 7.52 to 7.93 mV at 125 C
and 1.08 V against 7.5 mV (7.29 mV at the locked ff_hot corner, 1.32 V). Sixteen samples
fix a sigma only to about 18 %, but the rise is the same on every hot corner. A longer
input pair would answer it, at the cost of a larger kick on the held bus. The case is open
in signoff/pending. The 25-device comparator before the output drivers read 6.91 to
7.63 mV and decided in 0.64 to 1.11 ns at the same corners.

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
     - 0.880
     - 1 each
     - 2
     - 580
   * - ss_fastrc_hot
     - 1, 1
     - 0.895
     - 1 each
     - 2
     - 571
   * - ff_slowrc_cold
     - 1, 1
     - 0.646
     - 1 each
     - 2
     - 674
   * - ff_slowrc_hot
     - 1, 1
     - 0.531
     - 1 each
     - 2
     - 668
   * - ff_fastrc_hot_low
     - 1, 1
     - 0.626
     - 1 each
     - 2
     - 571

The power-on reset releases exactly once at every crossed corner, and also at 1.08 and
1.32 V and at -40 and 125 C on each of them (row por_startup_range). A dip to 0.5 V does
not assert it, as at the locked corners. The por figures are from the present detector,
whose release does not move with temperature (see the note on the power-on reset
threshold), and the ladder's from the first run.

Input path
----------

The aperture bench runs the first-cut input mux, which the core still uses. These runs
loaded the bus and the comparator clock with estimates; the bench now carries the drawn
tiles' wire on both, which at the locked corners moves the spread to 32 to 182 ps and the
pedestal difference to -0.7 to -14.3 mV.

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

The tile bench on the extraction of the drawn tile with the comparator's output drivers
(commit f13b03c), from ``signoff sim crossed/alnflash_crossed.toml tile --corner ...``,
against 2.0 ns:

.. list-table:: tile bench, extracted tile
   :header-rows: 1

   * - Corner
     - Decision, clock to output (ns)
     - Before the output drivers (ns)
   * - ss_fastrc_cold
     - **1.88 to 2.03**
     - 2.01 to 2.75
   * - ss_fastrc_hot
     - 1.71 to 1.86
     - 1.86 to 2.68
   * - ff_slowrc_cold
     - 0.95 to 1.05
     - 1.01 to 1.44
   * - ff_slowrc_hot
     - 1.06 to 1.14
     - 1.26 to 1.53
   * - ff_fastrc_hot_low
     - 1.06 to 1.13
     - 1.24 to 1.54

With slow transistors and fast passives in the cold, the rising decision misses the row by
27 ps, where the locked ss_cold corner then met it by 15 ps (1.96 to 1.99 ns). These runs
loaded the comparator clock with 150 fF for the rest of the array. With the drawn wire of
the other 14 tiles on it, as the bench now has, the tile reaches no decision within the
clock's high phase at ss_cold and takes 2.04 to 2.16 ns on slow transistors at 125 C (see
the note on the tile decision on the array's clock), so the crossed slow corners are not
rerun until the clock is mended. The cases are open in signoff/pending.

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

At the crossed corners these fail: the comparator's offset sigma reaches 7.52 to 7.93 mV
at 125 C and 1.08 V against 7.5 mV; the drawn tile decided in up to 2.03 ns at
ss_fastrc_cold against 2.0 ns with an estimated clock load, and misses at the locked
ss_cold corner once the array's clock load is in its bench; and the first-cut input mux
and the DAC path miss their rows everywhere, as at the locked corners. The power-on reset,
the comparator's decision and states, the ladder, the hold edges and the select drivers'
oxide voltages hold at every crossed corner. Each case is listed in signoff/pending.

