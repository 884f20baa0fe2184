Comparator cleared its last decision before the logic took it
==============================================================

The lean comparator first held q low through M24 whenever en was low. The engine launches
each enable on a falling edge and takes each decision on the rising edge after the firing,
so a comparator whose enable fell at the falling edge after its last firing was cleared
half a cycle before the logic read it. In the sweep each group would have lost its step-80
decision, and with two cycles a step every decision of the sweep.

M25, driven by a local inverse of clk, now sits in series with M24, so the latch is cleared
only while clk is high with the gate off. The last decision stays on q through the low
phase and is cleared at the next rising edge, after the logic has taken it (the clear
follows the comparator clock, which lags the logic clock). M24 and M25 are 1 um wide so that
the clear ends within 1.3 ns at ss_cold.

The comparator testbench checks both: ``last_held`` reads the high decision of the 16.2 ns
firing at 20.5 ns, after the gate has closed, and ``gated_low`` reads q low and qb high from
the next high phase on. ``signoff sim signoff/alnflash.toml comparator --corner
tt,ss_cold,ff_hot`` gives 1 for both at all three corners, with gated_fj of 2.9, 2.2 and
4.1 fJ.

The 25-device cell keeps this timing with other devices. A PMOS gated by en passes the clock
to a clear node only while the gate is off, and an NMOS on that node pulls q low, so q is
still cleared only while the clock is high (0.16 ns at ss_cold). The same command gives 1
for both checks at all three corners.
