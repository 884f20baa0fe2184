Comparator repeats its last decision
====================================

The first comparator drove a cross-coupled NAND latch straight from the StrongARM
outputs. In a hand-run transient at tt with inputs 1.2 mV and then 3 mV below the tap,
it decided high both times after a high decision. The NAND whose output was about to
switch loaded its core output with Miller capacitance while the other did not, so the
load on the two outputs depended on the stored state and favoured the last decision.
The latch is now a cross-coupled NOR pair behind two inverters, so each core output
sees one inverter whatever the state, and the same transient decides both signs
correctly.
