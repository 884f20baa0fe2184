Tap gates cannot reach 300 ohm at ss_cold
=========================================

A transmission gate of 4 um NMOS and 4 um PMOS (L = 0.13 um) was swept over 0.55 to 1.05 V
in a DC run at the ss corner, 1.08 V and -40 C. It reads 25 kohm at 0.55 V and 16 kohm at
0.6 V, and even a 1 um pair reads 180 kohm at 0.55 V. The same gate at tt reads 1.7 kohm at
its worst point (0.7 V).

The cause is the supply headroom. At 1.08 V and -40 C the slow-corner threshold of the NMOS,
raised by its source sitting 0.55 V above the substrate, and that of the PMOS both exceed the
gate drive left at the bottom of the ladder, so both devices are in weak inversion between
about 0.55 and 0.65 V. No practical width brings that point to 300 ohm.

The gates are sized for 275 ohm worst case at tt (24 um each). The ss_cold target is missed
and needs a boosted or bootstrapped gate drive, which is an architecture change and goes
through design review first.

The DAC testbench shows the effect. After the 80 to 0 step with S = 2 the bus is still
104 mV above VREFN at ss_cold, against 0.35 mV at tt.
