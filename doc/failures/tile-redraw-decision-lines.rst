Redrawn tile slowed by its latch and decision lines
===================================================

The first redraw of the comparator put the StrongARM core in the middle of its rows and
the whole latch to its right, with M13 and M14 (the inverter on ``outp``) at the left end
so that both outputs reached their inverters over the same length. The core nodes fell to
6.1 to 9.9 fF, but ``decide_p`` had to cross the core to M17 and carried 17.1 fF against
7.2 fF on ``decide_n`` (``signoff extract signoff/alnflash_tile.toml tile``).
``signoff sim signoff/alnflash_tile.toml tile --corner tt,ss_cold,ff_hot`` read 1.67 to
2.74 ns at tt and 1.34 to 2.12 ns at ff_hot, and found no trip within 24 mV at ss_cold.
Every rising decision was about 1 ns slower than the falling one, because ``q`` rises
only after ``decide_p`` has turned M17 on.

M17 was moved beside M13, so that ``qb``, driven by the 0.6 um M17, crosses the core in
place of ``decide_p``, and the input pair was placed around M5 and M6. The same commands
then read 1.31 to 2.09 ns at tt and 1.07 to 1.63 ns at ff_hot, with no value at ss_cold.
The decision lines ``d0`` to ``d2`` now carried 23.5 to 34.6 fF of wire, up to 18.2 fF of
it to the enable line beside them, which ran next to each decision line all the way to the
left edge.

The side lines now give each decision line two empty tracks either side, latch nets take
the free slot nearest their own row, and the enable jumper stands by M2, away from the
jumper of ``q``. The extraction then gives 10.6 to 14.1 fF on ``d0`` to ``d2`` and
2.5 fF on ``decide_p``, and the bench reads 1.11 to 1.60 ns at tt and 0.92 to 1.24 ns at
ff_hot.
