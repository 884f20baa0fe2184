Comparator repeats its last decision
====================================

The first comparator drove a cross-coupled NAND latch straight from the StrongARM
outputs. In a hand-run transient at tt with inputs 1.2 mV and then 3 mV below the tap,
it decided high both times after a high decision. The NAND whose output was about to
switch loaded its core output with Miller capacitance while the other did not, so the
load on the two outputs depended on the stored state and favoured the last decision.
The core outputs now drive two small inverters, so each sees the same load whatever the
latch holds, and the inverters set and clear a latch of two keeper inverters through
NMOS pull-downs (see the note on the clear that lost the last decision). The comparator
bench repeats this case as memory_errors, which is 0 at tt, ss_cold and ff_hot.
