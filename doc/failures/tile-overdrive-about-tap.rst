Tile bench read no decision at ff_hot
=====================================

The first tile bench set VIN 10 mV above and below the nominal tap at 0.625 V. At tt it read
0.76 ns, but at ss_cold and ff_hot no comparator output moved, so the measurements found
nothing. A hand rerun of the ff_hot deck showed the held bus about 20 mV below VIN one
nanosecond after the hold edge: the pedestal of the sampling switch and the kick of the three
comparators firing together moved the bus by more than the 10 mV overdrive, so every
decision came out low.

Both effects are the same in calibration and in conversion, so they are part of the trip
that calibration records, not an error of the comparator. The bench now finds the tile's
trip first, with a staircase of 2 mV steps, and then applies 10 mV above and below that trip.
The trip lies 7 mV above the tap at tt and 9 mV at ss_cold and ff_hot, and the decision
times are 0.69, 1.28 and 0.50 ns.
