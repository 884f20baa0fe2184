A missing d_cosim library does not stop ngspice
===============================================

The first hand run of ``tests/cases/cosim_smoke.sp`` at tt read ``spice/logic.spice``
with its ``$ROOT`` path left in place. ngspice could not open the library, printed
"d_cosim failed to load simulation binary", and then ran the whole transient with the
logic absent, so every control stayed low.

The smoke deck starts each measured time at -1, because a failed ``meas`` keeps the old
value, and counts a failure for every edge that was never found. That run reported four
failures and exited with status 1. With ``$ROOT`` replaced by the project path the same
deck passed. A deck that runs the logic must therefore check at least one control edge,
never only the absence of a wrong one.
