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

The comparator with its output drivers and the shorter latch devices (M5 and M6 0.3 um,
M7 and M8 0.2 um long), from ``signoff sim crossed/alnflash_crossed.toml comparator
--corner ...`` and the same for ``offset`` with ``--samples 16``:

.. list-table:: comparator and offset benches
   :header-rows: 1

   * - Corner
     - Decision (ns)
     - Energy (fJ)
     - Gated (fJ)
     - Offset sigma, 16 samples (mV)
     - Latch states and memory
   * - ss_fastrc_cold
     - 0.923
     - 38.8
     - 3.91
     - 6.99
     - held, 0 errors
   * - ss_fastrc_hot
     - 0.917
     - 44.0
     - 4.06
     - 7.39
     - held, 0 errors
   * - ff_slowrc_cold
     - 0.535
     - 44.8
     - 4.36
     - 7.24
     - held, 0 errors
   * - ff_slowrc_hot
     - 0.588
     - 55.6
     - 4.72
     - **7.85**
     - held, 0 errors
   * - ff_fastrc_hot_low
     - 0.589
     - 55.5
     - 4.72
     - **7.86**
     - held, 0 errors
   * - sf_cold
     - 0.730
     - 41.0
     - 4.20
     - 7.03
     - held, 0 errors
   * - sf_hot
     - 0.737
     - 48.7
     - 4.39
     - 7.45
     - held, 0 errors
   * - fs_cold
     - 0.665
     - 41.7
     - 4.05
     - 7.23
     - held, 0 errors
   * - fs_hot
     - 0.706
     - 49.0
     - 4.28
     - **7.78**
     - held, 0 errors

The decision stays within 1 ns, and the gated-off and power-up states hold everywhere. The
energy row is stated at typical (54.7 fJ), and at 125 C and 1.08 V a decision costs up to
55.6 fJ. The offset sigma rises with temperature at the low supply and reaches 7.78 to
7.86 mV on ff and fs transistors at 125 C and 1.08 V against 7.5 mV (7.04 mV at the
locked ff_hot corner, 1.32 V). Sixteen samples fix a sigma only to about 18 %, but the rise
is the same on every hot corner. There the latch's threshold mismatch counts 1.6 times as
much as at tt. A 2.4 by 0.35 um input pair met the row at every corner (6.32 to 6.98 mV)
but moved the whole ADC's trips further above their taps at ss_cold, so it was not taken
(see the note on the comparator offset at 125 C and 1.08 V). The case is open in
signoff/pending. With the longer latch devices the same benches read 6.95 to 7.93 mV and
decided in 0.57 to 0.98 ns at these corners.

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

The aperture bench runs the first-cut input mux, which the core still uses, with the drawn
tiles' wire on the bus and on the comparator clock and the present cclk driver, from
``signoff sim crossed/alnflash_crossed.toml aperture --corner ...`` on commit ece07f1.

.. list-table:: aperture bench
   :header-rows: 1

   * - Corner
     - Aperture spread (ps)
     - Pedestal difference (mV)
     - Hold lead (ps)
     - Hold lag (ps)
   * - ss_fastrc_cold
     - **135**
     - **-7.49**
     - 515
     - 482
   * - ss_fastrc_hot
     - **290**
     - **-6.61**
     - 538
     - 469
   * - ff_slowrc_cold
     - **314**
     - **-1.39**
     - 325
     - 298
   * - ff_slowrc_hot
     - **129**
     - **-1.09**
     - 335
     - 289
   * - ff_fastrc_hot_low
     - **128**
     - **-1.05**
     - 334
     - 289
   * - sf_cold
     - **354**
     - **-2.40**
     - 385
     - 375
   * - sf_hot
     - **240**
     - **-1.88**
     - 395
     - 356
   * - fs_cold
     - **392**
     - **-4.95**
     - 439
     - 385
   * - fs_hot
     - **180**
     - **-3.13**
     - 457
     - 376

The first-cut mux misses the aperture and pedestal rows at every crossed corner, as it does
at the locked ones (32.9 to 137 ps and -0.70 to -7.89 mV there). The spread is widest in the
cold at the kit's sf and fs corners and on fast transistors with slow passives (314 to 392
ps), where the resistance of one kind of the transmission gates' devices changes most with
level; the pedestal difference is largest on slow transistors (-6.61 and -7.49 mV), where the bus
no longer settles within the track phase. The hold edges keep more than 100 ps everywhere.
The bootstrapped legs that the plan asks for are open in signoff/pending with their three
recorded tries. Against the first runs with estimated loads (commit 4735a28: 90 to 686 ps,
-2.47 to -4.42 mV) the spread at ss_fastrc_cold fell from 686 to 135 ps, while the
pedestal difference on slow transistors grew.

Drawn tile
----------

The tile bench on the extraction of the drawn tile, with the wire of the other 14 tiles on
the comparator clock as in the macro, from ``signoff sim crossed/alnflash_crossed.toml tile
--corner ...``, against 2.0 ns. The tile has the layout with less wire on the comparator's
nodes and clock, the shorter latch devices and the resized cclk driver (see the note on the
tile decision on the array's clock).

.. list-table:: tile bench, extracted tile
   :header-rows: 1

   * - Corner
     - Decision, clock to output (ns)
   * - ss_fastrc_cold
     - 1.67 to 1.79
   * - ss_fastrc_hot
     - 1.52 to 1.64
   * - ff_slowrc_cold
     - 0.85 to 0.93
   * - ff_slowrc_hot
     - 0.91 to 1.01
   * - ff_fastrc_hot_low
     - 0.92 to 1.00
   * - sf_cold
     - 1.20 to 1.30
   * - sf_hot
     - 1.19 to 1.30
   * - fs_cold
     - 1.07 to 1.24
   * - fs_hot
     - 1.11 to 1.26

Slow transistors with fast passives in the cold remain the slowest case, 0.21 ns inside
the row, against 1.74 to 1.76 ns at the locked ss_cold corner.

DAC path and select drivers
---------------------------

The dac bench with one firing a step, against 0.1 mV for both residuals and 1.32 V for the
largest oxide voltage of a boosted device, with the present cclk driver, from ``signoff sim
crossed/alnflash_crossed.toml dac --corner ...`` on commit ece07f1. The line's level above
VDD is the selected lines' lowest and highest at the read, and the rise is from the input
to VDD plus 0.3 V.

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
     - **2.73**
     - **3.55**
     - 0.417
     - 0.314 to 0.326
     - 1.3
     - 1.11
   * - ss_fastrc_hot
     - **0.363**
     - **0.714**
     - 0.422
     - 0.373 to 0.406
     - 1.23
     - 1.10
   * - ff_slowrc_cold
     - **0.334**
     - **0.799**
     - 0.362
     - 0.387 to 0.397
     - 0.774
     - 1.10
   * - ff_slowrc_hot
     - **0.136**
     - **0.751**
     - 0.281
     - 0.44 to 0.464
     - 0.764
     - 1.10
   * - ff_fastrc_hot_low
     - **0.124**
     - **0.563**
     - 0.238
     - 0.417 to 0.445
     - 0.757
     - 1.10
   * - sf_cold
     - **0.794**
     - **1.31**
     - 0.19
     - 0.335 to 0.348
     - 1.03
     - 1.11
   * - sf_hot
     - **0.419**
     - **0.768**
     - 0.139
     - 0.395 to 0.421
     - 0.979
     - 1.10
   * - fs_cold
     - **0.905**
     - **1.15**
     - 0.214
     - 0.371 to 0.384
     - 0.972
     - 1.14
   * - fs_hot
     - **0.288**
     - **0.641**
     - 0.188
     - 0.429 to 0.457
     - 0.943
     - 1.10

Both residuals miss at every crossed corner, as at the locked corners, and are worst with
slow transistors and fast passives in the cold (2.73 and 3.55 mV), where the pass devices
are weakest. The select drivers lift their lines 0.31 to 0.46 V above VDD and keep every
boosted device within 1.14 V, since every crossed corner is at 1.08 V. The line rises
within 1 ns except with slow transistors (1.23 and 1.30 ns) and at sf_cold (1.03 ns). The
figures moved by less than 0.17 mV against the first runs (commit 4735a28), before the
present cclk driver. The rows are open in signoff/pending.

Summary
-------

At the crossed corners these fail: the comparator's offset sigma reaches 7.78 to 7.86 mV
on ff and fs transistors at 125 C and 1.08 V against 7.5 mV, and the first-cut input mux
and the DAC path miss their rows everywhere, as at the locked corners. The drawn tile on
the array's clock, the power-on reset, the comparator's decision and states, the ladder,
the hold edges and the select drivers' oxide voltages hold at every crossed corner. Each
case is listed in signoff/pending.
