Bootstrapped mux legs, third try: pedestals closer at tt, still apart at the corners
====================================================================================

The third try keeps the second try's two matched bootstrapped legs and adds an antiphase
edge onto VIN while the VIN leg's gate falls. Each leg is still a 20 um NMOS switch with a
0.43 pF bootstrap capacitor, a 2 um bottom-plate switch, a cascoded pull-down from hold and
a bottom-plate clamp. The hold capacitor (0.24 pF) and the kick compensation on cclk are
unchanged. The changes are:

- An 8/16 um inverter on each leg's pull-down node drives an antiphase node that rises while
  the switch gate falls. On the VIN leg a 14 fF MIM capacitor couples it onto VIN. On the DAC
  leg it drives an equal capacitor to ground, so both pull-down nodes carry the same load
  and both gates fall alike.
- The pull-down node's pull-up pair is 4 um (1 um before), so the node still rises at once
  at the track start under the inverter's gate.
- The pull-down and its cascode are 8 um (6 um before), to win back the gate delay that the
  inverter's gate adds.
- The two PMOS that pull up the top-plate PMOS gate in hold swap places, so the one gated
  from the second inverter sits on the supply side and no longer sees that gate dip below
  ground.

The cell has 62 devices (56 in the second try). Its pin list is unchanged.

Results
-------

The aperture testbench of the second try and a stress testbench that now reads gate to
source and gate to drain of every transistor in the cell were run on the schematic:

.. code-block:: sh

   make netlist
   signoff sim signoff/alnflash.toml aperture --corner tt --samples 0 -j 1 --out RUN
   signoff sim signoff/alnflash.toml aperture --corner ss_cold --samples 0 -j 1 --out RUN
   signoff sim signoff/alnflash.toml aperture --corner ff_hot --samples 0 -j 1 --out RUN
   signoff sim signoff/alnflash.toml stress --corner ff_hot --samples 0 -j 1 --out RUN

============================================  ==========  ==========  ==========  ==================
Figure                                        tt          ss_cold     ff_hot      Target
============================================  ==========  ==========  ==========  ==================
Aperture spread, 0.625 to 0.975 V             3.70 ps     6.90 ps     2.46 ps     10 ps
Tracking delay spread                         2.89 ps     6.92 ps     1.51 ps     10 ps
Track time constant (worst lag)               0.051 ns    0.066 ns    0.046 ns    0.25 ns
Gate fall, VIN and DAC leg                    43.8, 44.0  56.7, 56.7  44.5, 44.6  100 ps at ss_cold
Pedestal, VIN leg (0.625, 0.8, 0.975 V)       -38.1,      -32.1,      -43.0,
                                              -40.9,      -34.7,      -46.1,
                                              -43.5 mV    -37.0 mV    -49.0 mV
Pedestal, DAC leg (0.625, 0.8, 0.975 V)       -36.6,      -29.6,      -42.3,
                                              -38.9,      -30.0,      -44.7,
                                              -41.2 mV    -32.8 mV    -47.2 mV
Pedestal difference, worst level              +2.22 mV    +4.70 mV    +1.78 mV    within 0.2 mV
Hold lead, from the VIN gate's 10 % point     147 ps      234 ps      97.4 ps     100 ps
Hold lag                                      272 ps      432 ps      198 ps      100 ps
DAC leg's bus less tap before the hold edge   -0.25 to    -1.78 to    -0.11 to    within 0.1 mV
                                              -0.80 mV    -6.95 mV    -0.31 mV
Worst oxide voltage, switch                                           1.13 V      1.32 V
Worst oxide voltage, other devices                                    1.41 V      1.32 V
============================================  ==========  ==========  ==========  ==================

Speed, gate fall and hold lag are met. The pedestal difference, the DAC node's settling, the
oxide and, at ff_hot, the hold lead are not.

Pedestal difference
-------------------

Waveforms of the second try's cell at tt show where the difference comes from. While the
switch gate falls, charge from the switch's channel and overlap, and from the bottom-plate
switch as the plates are dragged down, leaves through the source. VIN answers at once
through 50 ohm and dips 24 to 26 mV within 20 ps. The DAC node, which looks like about 1 pF
at that speed, dips 18 to 21 mV but about 30 ps later. The bus follows its source until the
switch is off, so the VIN mode holds a more negative sample. To make the two pedestals
match, VIN must be held still during the fall, which an antiphase edge onto VIN does only if
it rises with the gate's fall and not after it.

The testbench runs below (ngspice on the aperture testbench with the cell's netlist swapped)
were made at tt unless stated:

===============================================================  ===================  ===================
Change from the second try's cell                                Bottom-plate switch  Pedestal difference
===============================================================  ===================  ===================
None                                                             2 um                 +5.22 mV
4 um NMOS precharge of the gate from VDD while tracking          2 um                 +5.61 mV
5 fF onto each source from the clamp's inverter                  2 um                 +5.18 mV
Bottom-plate switch onto the bus instead of the source           2 um                 +4.61 mV
Smaller bottom-plate switch                                      0.5 um               +4.48 mV
Edge from a 2/4 um inverter on the pull-down node, 15 and 25 fF  0.5 um               +2.80, +2.74 mV
Edge from hold through a NAND and an inverter, 15 and 25 fF      0.5 um               +4.53, +4.65 mV
Edge from a 4/8 um inverter, 20 fF, both legs                    0.5 um               +1.68 mV
Edge from an 8/16 um inverter, 20 fF, both legs                  0.5 um               +0.83 mV
As above at ff_hot                                               0.5 um               -1.62 mV
Edge onto VIN only, 14 fF, 4 um pull-up pair, 6 um pull-down     2 um                 +0.68 mV
As above at ss_cold and at ff_hot                                2 um                 +3.64, -2.15 mV
8 um pull-down, 2 um pull-up pair, at ss_cold and ff_hot         2 um                 +7.58, +1.86 mV
===============================================================  ===================  ===================

The edge from hold arrived after the gate was down and changed nothing. An edge driven from
the pull-down node arrives with the fall, and the faster it rises, the more it helps. With
the edge on both legs, a 2 um bottom-plate switch and an 8 um pull-down, the DAC node lay 9
to 30 mV below its tap at ss_cold. The edge falls again at the next track start onto the DAC
node, which cannot recover within one track phase, and that run did not yet have the 4 um
pull-up pair. The bottom-plate switch stays 2 um. With 0.5 um and the edge on both legs the
gate rose too slowly at ss_cold (track time constant 0.35 ns), and with 1 um the aperture
spread reached 17 ps there. The 4 um pull-up pair is kept because with 2 um the DAC node lay
3.7 to 13 mV below its tap at ss_cold.

The edge's timing against the gate's fall moves with the corner, and so does the difference.
With the 6 um pull-down it spans +3.6 mV at ss_cold to -2.2 mV at ff_hot, and the 8 um
pull-down, which brings the ff_hot hold lead from 82 back to 97 ps, makes the fall faster
than the edge, so the difference goes back to +1.8 to +4.7 mV. A fixed capacitor from a
logic edge cannot follow the switch's charge over the three corners, so 0.2 mV needs a
compensation that is built from the switch itself, for example a half-size dummy switch on
each terminal whose gate is bootstrapped in antiphase from the same edge.

Charge drawn from the DAC node
------------------------------

The precharge of the gate from VDD did not move the DAC node's settling (-0.21 to -0.68 mV
at tt, against -0.20 to -0.66 mV without it). The likely reason is that an NMOS precharge
reaches only VDD less a threshold, and the top-plate PMOS connects the bootstrap capacitor
at the same instant, so the source still lifts the gate by its own level. At ss_cold the bus
lies 1.8 to 7.0 mV below its tap before the hold edge, against 0.1 mV allowed, which is no
better than the second try.

Oxide stress
------------

The swap of the two pull-up PMOS removed the second try's worst case (1.49 V). The switch
and the bottom-plate switch stay within 1.13 V of their terminals at ff_hot. The worst is
now 1.41 V between the top-plate PMOS gate and the switch gate. The plates are still dragged
below ground at each hold edge (the bottom plate reached -0.09 V in the second try's cell at
tt), because turning the top-plate PMOS off before the gate falls was not built. As in the
second try, 85 of the 110 readings lie above 1.32 V, most of them 1.33 to 1.40 V on
rail-level devices, because the 1.32 V supply at ff_hot leaves no room for coupling.

Status
------

The first-cut mux stays in the core, and this try's cell and benches are not kept in the
tree. This try meets the aperture targets that
the first cut misses by far, but its pedestal difference (+1.8 to +4.7 mV) is as large as
the first cut's (-2.2 to -4.0 mV), and at ss_cold it holds the DAC node millivolts below its
tap. The next try needs the bootstrapped antiphase dummies described above and a top-plate
PMOS that is off before the gate falls.
