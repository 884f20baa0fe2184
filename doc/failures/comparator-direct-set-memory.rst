Comparator latch set straight from the core repeated its decision
=================================================================

To save the two output inverters, the output latch was set by PMOS devices whose gates are
the core outputs (outp sets q, outn sets qb) with their sources at vdd. The outputs sit high
in reset, so both devices are off until the core decides. The trial cells kept the clear
of the previous cell (two PMOS in series on qb, driven by en and a local inverse of clk) and
added a PMOS gated by en that tied outp to outn while gated off. The comparator testbench at
tt on nominal devices gave the figures below. The trials were hand runs of the deck that
``signoff sim signoff/alnflash.toml comparator --corner tt --samples 0`` writes, with the
trial netlist in place of the cell.

.. list-table:: Direct PMOS set at tt, nominal devices
   :header-rows: 1

   * - Set PMOS
     - Keeper NMOS
     - memory_errors
     - offset_mv
     - energy_fj
     - decision_ns
   * - 0.6 by 0.13 um
     - 0.2 by 0.13 um
     - 2
     - 5.9
     - 79.8
     - 1.07
   * - 0.3 by 0.13 um
     - 0.15 by 0.26 um
     - 0
     - -0.1
     - 71.6
     - 1.29
   * - 0.3 by 0.13 um
     - 0.15 by 0.5 um
     - 1
     - 3.4
     - 57.0
     - 1.08
   * - 0.45 by 0.13 um
     - 0.15 by 0.5 um
     - 2
     - 4.6
     - 54.4
     - 0.93

The cell with inverters gives 0, 0.6 mV, 50.5 fJ and 0.71 ns on the same testbench.

Cause
-----

Both core outputs fall together before the core regenerates, and a set device turns on
once its output is a threshold below vdd, which is where the cross-coupled PMOS of the core
start as well. The set device on the side whose latch node has to change pulls that node
up against its keeper while the decision is still small, and the other set device sees no
swing on its drain. The load on the two core outputs therefore depends on what q holds, as
with the first NAND latch (see the note on latch memory), and the offset on nominal devices
moved from 0.6 mV to as much as 5.9 mV. A strong keeper cuts the memory but makes every set
a long fight, which costs about 20 fJ and 0.6 ns.

A PMOS set sourced from the opposite core output was tried as well, so that it stays off
while both outputs move together. With q high, its channel then runs from q into the
falling output, and the core repeated its last decision (memory_errors 4, offset -10.6 mV).

Fix
---

The inverters stay between the core and the latch. Their PMOS are fed from en instead of
vdd, so decide_p cannot rise while the comparator is gated off and the series enable
device that M17 had for the power-up case is no longer needed.
