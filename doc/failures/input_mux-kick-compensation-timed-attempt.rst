Kick compensation timed from a replica tail or a delayed clock
==============================================================

The kick compensation in the input mux returns its charge as cclk passes its midpoint,
ahead of the tails of the firing comparators. These runs moved part or all of it onto a
separate node (kick) that rises later, so that the returned charge would follow the tails
at every corner. The node was made in three ways, each inside the input mux from cclk:

=======  ======================================================================  =======
Variant  Kick node                                                               Devices
=======  ======================================================================  =======
A        Replica of the tail's clock and enable devices (0.4 um each, 0.3 um     5 or 6
         PMOS precharge) and an inverter (1 um / 0.5 um) on the replica tail
B, C     Half-comparator replica with its input device on the bus (1.4 um by     6
         0.5 um) and an inverter on its drain
D to H   Two inverters on cclk (0.5 / 1 um, then 1 / 2 um)                       4
=======  ======================================================================  =======

The device count is what each variant adds to the cell's MOS and fixed capacitor.

Every figure below comes from a shortened copy of the trip_shift testbench with the
25-device comparator on nominal devices. It runs in calibration mode only, at thresholds 1,
8 and 15 (0.625, 0.8 and 0.975 V), with 4 settling cycles, a 7-step search over plus and
minus 32 mV (0.5 mV resolution) and the step capped at 100 ps. Variant A1 used 6 steps over
plus and minus 16 mV, so +15.75 is a clipped value. Each run took 255 to 320 s of one core.
The figures are the trip less the tap, in mV, at 0.625, 0.8 and 0.975 V.

Replica-timed kick
------------------

Runs at tt only, with the MOS capacitor (L = 0.5 um) and the fixed capacitor sized as noted:

=======  ================================================  ======================
Variant  Compensation                                      tt
=======  ================================================  ======================
A1       Replica tail loaded by 2.8 um by 0.5 um, 2 um     +15.75 (all clipped)
         and 7.5 fF on kick
A3       Unloaded replica tail, 2 um and 7.5 fF on kick    +6.75, +14.75, +22.25
A6       As A3 with 4 um and 15 fF                         +1.25, +13.25, +21.75
B1       Half comparator (0.2 um tail devices), 4 um and   +23.75, +28.25, +31.75
         15 fF on kick
B2       As B1 with 7.5 fF on cclk instead                 +7.75, +12.75, +17.75
C1       Half comparator (0.8 um tail devices, 2 / 0.5 um  +17.25, +24.75, +31.25
         inverter), 4 um and 15 fF on kick
C2       As C1 with a 3 / 0.3 um inverter                  +18.25, +24.25, +30.25
=======  ================================================  ======================

Each of these leaves the trip far above the tap, and the error grows by 8 to 21 mV from
0.625 to 0.975 V. The waveforms show why. The kick node of A3 crosses half the supply about
200 ps after the cclk midpoint, and that of C2 about 350 ps after it at 0.625 V and 210 ps
at 0.975 V, level with or behind the fall of the test comparator's drain node. The test
comparator has taken most of its decision by then, so charge returned in step with the
tail or the drain comes too late, and doubling it (A3 to A6) moves the trip at 0.975 V by
only 0.5 mV. The half-comparator replica does follow the level (its kick node is 60 to
140 ps earlier at 0.975 V than at 0.625 V), but the inverter behind it adds a delay that
the decision does not leave room for. These figures suggest that the decision weighs
the first few tens of picoseconds after the cclk midpoint most.

Fixed part on a delayed clock
-----------------------------

The two-inverter kick node rises a few gate delays after cclk. The committed values are the
trip_shift testbench's own run of the cell as it stands (2 um and 7.5 fF, both on cclk).

=========  =================================  ======================  ======================  ======================
Variant    Compensation                       tt                      ss_cold                 ff_hot
=========  =================================  ======================  ======================  ======================
Committed  2 um and 7.5 fF on cclk            -3.5, -3.6, -2.7        -7.2, -4.9, -6.4        +6.2, +1.0, +0.4
D1         2 um and 7.5 fF on kick            -                       +0.75, +8.25, +9.75     +11.75, +12.75, +17.25
E1         2 um on cclk, 7.5 fF on kick       -0.25, +2.25, +3.75     -2.75, +1.75, +1.75     +8.75, +5.25, +5.25
G1         2.25 um on cclk, 9.5 fF on kick    -4.25, +0.25, +1.25     -6.25, +0.25, -1.75     +3.75, +0.75, +0.75
H1         As G1, first inverter at           -                       -7.25, -3.25, -3.75     +6.75, +4.25, +5.75
           L = 0.3 um
=========  =================================  ======================  ======================  ======================

Delaying the MOS capacitor (E1 to D1) raises the trip at both corners by about the same
amount, 3 to 12 mV, and most at 0.975 V, so it adds level dependence and removes none of
the corner dependence. Delaying only the fixed capacitor (committed to E1) is the only
change run that moves the corners apart: ss_cold rises by 4.5 to 8.2 mV and ff_hot by 2.5 to
4.8 mV. A longer delay (H1) does not widen that gap, because it moved ss_cold down by 1 to
3.5 mV and ff_hot up by 3 to 5 mV against G1.

G1 was sized from a linear fit of the committed and E1 figures, with the sensitivities to
the MOS and fixed capacitors taken from the earlier cclk-only runs, which predicted 3.6 mV
worst. It reached 6.25 mV at ss_cold and 0.625 V, against 7.2 mV for the committed
cell, and -4.25 mV at tt. The two corners pull 0.625 V in opposite directions. Between E1
and G1, ss_cold moved by -3.5 mV while ff_hot moved by -5 mV, so no point on that line
holds both within 3 mV (ss_cold needs a trip above -3 mV, which leaves ff_hot
above +8 mV).

No variant meets 3 mV at all nine cases. Timing the return from the clock path, a replica
tail, or a replica half comparator does not remove the corner dependence, because the
decision falls before the tails have done most of their draw and the charge it sees
differs between the corners at 0.625 V. Shielding the hold node from the draw (for example
a buffer between the hold capacitor and the comparator inputs) is the route not yet tried.
