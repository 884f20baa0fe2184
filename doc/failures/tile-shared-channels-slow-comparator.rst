Drawn comparator slowed by shared routing channels
==================================================

The first drawn tile put every comparator device in one NMOS row and one PMOS row and took
every contact by a Metal2 stub to Metal3 tracks in four channels, one track per net and
channel, joined by Metal4 straps. It was DRC clean and matched LVS, but
``signoff run signoff/alnflash_tile.toml`` failed the tile row. At tt and ss_cold the
outputs did not follow the 10 mV square wave, so the row had no value, and at ff_hot the
decisions took 2.06 to 2.64 ns against 2.0 ns. The schematic tile takes 0.63 to 0.91 ns
at tt.

``signoff extract signoff/alnflash_tile.toml tile`` put 11.0 fF of wire on ``xp``,
11.7 fF on ``xn``, 17.3 fF on ``outp`` and 21.0 fF on ``outn``, where the schematic has
none. Each of these nets had a track in up to four channels, each track ran the length of
an 18-device row, and the straps between the channels crossed the whole block. The
extracted core took 1.24 ns from the clock edge to half swing at tt, against 0.31 ns on
the schematic.

The comparator is now drawn with three channels. The StrongARM devices face their
sources and drains to the channel between the rows, the latch faces its gates there, the
input pair sits around the cross-coupled pair at the centre of a mirrored core, and each
track runs only over its own stubs. The same extraction then gives 5.0 fF on ``xp``,
4.6 fF on ``xn`` and 6.6 fF on each output.
