Gated-off clear through the core reached half the supply
========================================================

The first clear without a local inverse of clk used a PMOS gated by en from outn to mid, the
node between the clock and enable devices of the tail. In a gated-off high phase mid sits at
vss, so the PMOS pulls outn down and the set device on qb clears the latch (the latch was
then set straight from the core, see the note on that latch). A PMOS pulls its drain down
only to about one threshold above its gate, and with its body at vdd that threshold is high.
In a hand run of the comparator testbench at tt, outn and xn settled at 0.57 V, the set
device on qb was only partly on, and q stayed high (gated_low 0, gated_fj 32.8 fJ from the
partial fight).

The clear now has a node of its own. M23, a PMOS gated by en with its source on clk,
passes the clock to that node while the comparator is gated off, M24 holds it low while
enabled, and M25 pulls q low from it. The latch is therefore cleared only in the high phase,
and the last decision stays on q through the low phase after the gate closes. ``signoff
sim signoff/alnflash.toml comparator --corner tt,ss_cold,ff_hot --samples 0`` gives
last_held 1 and gated_low 1 at all three corners. In a hand run of the same deck, q fell to
half the supply 0.10, 0.16 and 0.06 ns after the gated-off rising edge at tt, ss_cold and
ff_hot.
