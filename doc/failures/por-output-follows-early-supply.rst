Power-on reset output follows the supply early in a fast ramp
=============================================================

In a hand-run transient with a 100 ns ramp at tt, por_n rose with the supply to about
0.6 x VDD while VDD was below 0.36 V, and fell only when the output inverter's input had
caught up. Every device is in weak inversion there, and the output inverter's input node
lagged the supply, so its PMOS conducted. A logic input near 0.6 x VDD can read as
released. A 54 fF cap_cmim from VDD to that input node now lifts it with the supply, and
a 96 fF cap_cmim holds por_n to ground. The same run then kept por_n below 0.03 x VDD
until the release.
