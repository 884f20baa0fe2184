Comparator offset at 125 C and 1.08 V
=====================================

At the crossed corners the comparator's offset sigma, over the offset bench's 16 seeded
samples, read 7.85 mV at ff_slowrc_hot, 7.86 mV at ff_fastrc_hot_low and 7.78 mV at fs_hot
against 7.5 mV, while the locked corners read 7.02 to 7.06 mV. The input pair is 1.4 by
0.5 um, the cross-coupled NMOS 1.0 by 0.3 um and the cross-coupled PMOS 0.4 by 0.2 um.

Cause
-----

The offset was split by device as in the note on the comparator's offset sigma. In a copy
of the offset deck (nominal models, 13 search steps) one device at a time had its gate
shifted by 10 mV through a series source. The trip's move over 10 mV is that device's
weight, and the weight times the kit's threshold sigma for its size, times the square root
of two for the pair, is its share. The shares add in squares with about 0.8 mV from the
other devices.

.. list-table:: Offset shares, present sizes, in mV
   :header-rows: 1

   * - Corner
     - Input pair
     - Cross-coupled NMOS (weight)
     - Cross-coupled PMOS (weight)
     - Sum in squares
     - 16 samples
   * - tt
     - 6.59
     - 2.49 (0.25)
     - 1.01 (0.09)
     - 7.16
     - 7.06
   * - ss_cold
     - 6.59
     - 2.21 (0.22)
     - 0.32 (0.03)
     - 7.01
     - 7.02
   * - ff_hot
     - 6.59
     - 2.50 (0.25)
     - 2.18 (0.20)
     - 7.42
     - 7.04
   * - ff_slowrc_hot
     - 6.59
     - 3.98 (0.40)
     - 2.05 (0.19)
     - 8.01
     - 7.85
   * - fs_hot
     - 6.59
     - 3.99 (0.40)
     - 1.50 (0.14)
     - 7.89
     - 7.78

The input pair integrates its difference only until its drains have fallen by about one
threshold of the cross-coupled NMOS. At 125 C and 1.08 V that threshold is lower and the
pair runs at a higher overdrive, so the gain ahead of the latch falls and the latch's
threshold mismatch counts 1.6 times as much as at tt. At ff_hot the higher supply keeps
the NMOS weight at 0.25.

Attempts
--------

Each size was put into the same hand-run decks: the weights at five corners and the
comparator deck (decision, energy, and the kick on the held bus read at its deepest point).
The first four leave the input pair alone.

.. list-table:: Sizing attempts, estimates from the device weights
   :header-rows: 1

   * - Change
     - Sum in squares at ff_slowrc_hot (mV)
     - Energy at tt (fJ)
     - Decision at ss_cold (ns)
     - Kick at tt (mV)
   * - Present sizes
     - 8.01
     - 54.7
     - 0.92
     - 4.06
   * - Tail devices 0.3 um wide
     - 7.83
     - 53.9
     - 1.02
     - 4.05
   * - Cross-coupled NMOS 1.5 um, PMOS 0.6 um wide
     - 7.68
     - 60.8
     - 1.01
     - 4.05
   * - Cross-coupled NMOS 1.4 by 0.4 um, PMOS 0.4 by 0.3 um
     - 7.63
     - 66.0
     - 1.03
     - 4.04
   * - Cross-coupled NMOS 2.0 um, PMOS 0.8 um wide
     - 7.49
     - 67.0
     - 1.09
     - 4.04
   * - Input pair 1.6 by 0.5 um
     - 7.57
     - 55.6
     - 0.91
     - 4.64
   * - Input pair 2.0 by 0.35 um (same area)
     - 7.69
     - 54.9
     - 0.88
     - 4.48
   * - Input pair 2.4 by 0.3 um
     - 7.47
     - 55.5
     - 0.88
     - 4.85
   * - Input pair 2.4 by 0.35 um
     - 7.11
     - 56.7
     - 0.88
     - 5.37

A larger latch costs energy beyond the 60 fJ row before it reaches 7.5 mV, because the
PMOS weight grows with its width, and a narrower tail buys little and slows the decision.
A wider input pair raises the gain ahead of the latch as well as cutting its own share, so
the 2.4 by 0.35 um pair reaches the row with room and decides faster. Its cost is the
kick on the held bus, 32 % more, which the whole ADC must absorb.

The 2.4 by 0.35 um pair was drawn in the tile (the dummies 0.95 um from the latch devices
beside them, the tile's size unchanged) and run through the offset bench, the tile bench
and the whole ADC. The offset bench's 16 samples gave 6.32 to 6.41 mV at the locked
corners and 6.32 to 6.98 mV at the nine crossed corners, and the drawn tile decided in 1.57
to 1.67 ns at ss_cold and within 1.64 ns at every crossed corner. The whole ADC (adc_full,
samples 1 and 2) read:

.. list-table:: Whole ADC, present pair (CI on commit 9985a3f) against the 2.4 by 0.35 um pair
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - centre_codes
     - 16, 16 against 16, 16
     - 13, 14 against 13, 14
     - 16, 16 against 16, 16
   * - trip_mean (mV)
     - +0.8, +1.6 against +0.9, +2.2
     - +4.0, +4.0 against +4.8, +6.7
     - +0.8, +2.3 against +1.9, +2.6
   * - trip_spread (mV)
     - 10.7, 7.9 against 5.5, 9.0
     - 10.8, 9.2 against 8.2, 9.6
     - 10.3, 7.4 against 6.8, 8.9

The larger kick moves the recorded trips further above their taps at ss_cold. Each of its
whole-ADC runs took about 75 minutes of one core. CI on commit 5a2348d, later the same day
on the same machine, took 71 to 73 minutes for each run of the present pair, which had
taken 42 to 44 minutes on earlier days, so the run time does not tell the two apart. The
trip mean at ss_cold decides it. The pair stays at 1.4 by 0.5 um, and the offset at 125 C and 1.08 V on ff and fs transistors stays listed in
signoff/pending. A larger pair needs the kick taken off the held bus first.
