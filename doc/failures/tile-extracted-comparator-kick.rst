Extracted tile decided high at every input
==========================================

The first drawn tile ran the shared comparator lines (bus, comparator clock, tap line) as
Metal3 tracks across all three comparators, next to each other, with every other track
running the full width of its comparator. On the extracted netlist the tile bench found
no trip at tt: every comparator read high from the first step, 24 mV below the tap. The
extraction put 5.8 fF between the bus and the comparator clock and 18 fF between the bus
and the tap line, so the rising clock lifted the held bus by about 23 mV. Each StrongARM
node also carried 31 to 49 fF of wire, against none in the schematic.

The bus, the clock and the supplies now run on separate lanes with a supply line between
the bus and the clock, and each inner track runs only from its first stub to its last.
The bus then coupled to the supplies alone and the inner nodes fell to 10 to 16 fF. The
tile bench found the trip 13 mV below the tap at tt, but read 2.39 ns, and still no trip
at ss_cold (``signoff sim signoff/alnflash_tile.toml tile --corner tt,ss_cold --samples 0``).

A hand run of the extracted comparator with the bus and the tap driven from stiff sources
read high at 20 mV below the tap. The clock coupled 2.7 fF to ``outn`` and 0.43 fF to
``outp``, because the clock track lay next to ``outn`` in one channel, so the rising clock
lifted ``outn`` 0.12 V more than ``outp`` and ``outp`` always fell first. Supply tracks
now separate the two halves of each pair, and each half takes the edge track in two of
the four channels.

With the pairs shielded the extracted comparator decides the right way: driven from stiff
sources at 20 mV either side of the tap at tt it reads low and high. Its StrongARM nodes
still carry 11 to 21 fF of wire, so the core output takes 1.24 ns from the clock edge to
half swing, against 0.31 ns on the schematic. In the tile bench
(``signoff run signoff/alnflash_tile.toml``) the trip lies 17 mV above the tap at tt and
7 mV above at ff_hot, the ff_hot decisions take 2.06 to 2.64 ns against 2.0 ns, at tt the
outputs do not follow the square wave, and at ss_cold no trip is found within 24 mV. A
comparator core drawn with its own short Metal1 and Metal2 connections, in place of the
shared channels, is what the figure needs.
