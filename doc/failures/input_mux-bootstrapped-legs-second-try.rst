Bootstrapped mux legs, second try: speed and timing met, pedestals still apart
=============================================================================

A second try at the revised input mux held two matched bootstrapped legs onto the bus, one
from VIN and one from the DAC node. Each leg opens on the hold edge, so it is the sampling switch of its mode.
A leg is a 20 um NMOS switch whose gate is driven from a 0.43 pF bootstrap capacitor. The top
plate is recharged from VDD in hold through a PMOS gated by the switch gate, the bottom plate
goes to the source through a 2 um NMOS while tracking, and a cascoded pull-down driven
straight from hold discharges the gate. A NOR of hold and the other mode's select holds the
leg off in the other mode. The cell has 56 devices (11 in the first cut), and holdb is no
longer used inside it.

Three changes answer the faults of the first try:

- The bottom-plate clamp (6 um) is gated from the pull-down node through an inverter, so it
  holds the bottom plate at ground from the gate's fall until the gate is up again. The
  pull-down node is lifted to VDD while tracking. Without that lift, the cascode left the
  node a threshold below the 1.08 V supply at ss_cold, the inverter did not switch cleanly,
  the clamp stayed on and the leg did not track (track time constant 2.4 ns).
- The gate of the top-plate PMOS is pulled up only once the switch gate is down. Pulled up
  from holdb, it ran current from VDD through the bottom plate into the source just before
  the switch opened.
- The top-plate PMOS is 1.5 um, so the gate rises in about 0.3 ns and the bus follows it. At
  ff_hot the switch gate stays within 1.14 V of the bus and of VIN.

The aperture testbench, extended for the bootstrapped gates (``signoff sim
signoff/alnflash.toml aperture``), and a stress testbench with a full-scale 97.65625 MHz
sine on VIN in conversion mode (``signoff sim signoff/alnflash.toml stress --corner
ff_hot``), both written for this try, gave:

============================================  ==========  ==========  ==========  ==================
Figure                                        tt          ss_cold     ff_hot      Target
============================================  ==========  ==========  ==========  ==================
Aperture spread, 0.625 to 0.975 V             2.98 ps     5.72 ps     1.64 ps     10 ps
Tracking delay spread                         2.73 ps     6.53 ps     1.39 ps     10 ps
Track time constant (worst lag)               0.049 ns    0.064 ns    0.045 ns    0.25 ns
Gate fall, VIN and DAC leg                    46.5, 46.4  62.2, 61.8  47.3, 47.1  100 ps at ss_cold
Pedestal, VIN leg (0.625, 0.8, 0.975 V)       -41.7,      -33.1,      -50.0,
                                              -44.1,      -35.6,      -52.5,
                                              -46.3 mV    -37.6 mV    -54.9 mV
Pedestal, DAC leg (0.625, 0.8, 0.975 V)       -36.5,      -30.0,      -42.2,
                                              -38.9,      -30.9,      -44.7,
                                              -41.3 mV    -33.4 mV    -47.4 mV
Pedestal difference, worst level              +5.26 mV    +4.70 mV    +7.85 mV    within 0.2 mV
Hold lead, from the VIN gate's 10 % point     156 ps      243 ps      104 ps      100 ps
Hold lag                                      266 ps      423 ps      192 ps      100 ps
DAC leg's bus less tap before the hold edge   -0.19 to    -1.25 to    -0.09 to
                                              -0.59 mV    -5.13 mV    -0.27 mV
Worst oxide voltage, switch                                           1.14 V      1.32 V
Worst oxide voltage, other bootstrap devices                          1.49 V      1.32 V
============================================  ==========  ==========  ==========  ==================

The speed, gate fall and clock order targets are met. The pedestals, the DAC node and the
oxide stress are not.

Pedestal difference
-------------------

The DAC mode's pedestal is 4.7 to 7.9 mV less negative than the VIN mode's at every corner
and level. These tt runs (ngspice on the aperture testbench with the cell's netlist swapped,
a 16 um switch and a 0.3 pF bootstrap capacitor) tried to find the cause:

=========================================================  ======================
Change                                                     Pedestal difference
=========================================================  ======================
None                                                       +3.71 mV
10 fF from hold onto each leg's source                     +3.46 mV
20 fF from hold onto each leg's source                     +3.88 mV
Top-plate PMOS turned off only once the gate is down       +3.80 mV
As above with a 2 um bottom-plate switch (4 um before)     +3.14 mV
=========================================================  ======================

Charge put onto the source as the gate falls moved both pedestals by about the same 5 mV,
so the difference does not come from the DAC node's dip alone. The switch's on-resistance is
about as large as the 50 ohm source, so VIN is not a stiff node during the 40 to 60 ps fall
either. The two sources, 50 ohm against about 1 pF of DAC line with the ladder behind it,
share the switch's charge with the bus in different proportions. The difference grows with
the channel charge (3.1 mV with the 16 um switch and 0.3 pF, 5.2 mV with 20 um and 0.43 pF,
tt). A fix must cancel the charge at both terminals while the gate falls, not only in sum,
for example with a complementary device or with dummies driven in antiphase from a
bootstrapped edge, so that neither source sees any net charge.

An earlier run with the legs' hold taken through the NOR read the bus 100 ps after the hold
edge while the gate was still falling, and gave -0.42 mV. The testbench now reads the bus
20 ps after the leg's gate is down, and no earlier than 100 ps after the hold edge.

Charge drawn from the DAC node
------------------------------

Each track phase starts by charging the switch gate from the bootstrap capacitor, whose
bottom plate then sits on the source, so the source supplies about the whole gate charge.
In the tt runs above the DAC node dipped by about 50 mV at 0.79 V, and it has not recovered
when the leg opens. The bus lies 1.2 to 5.1 mV below its tap at ss_cold just before the hold
edge, against 0.06 to 0.26 mV with the first-cut mux at tt, so the calibration would
record every trip against a DAC level that is millivolts low. Precharging the gate from VDD
before the bootstrap capacitor takes over would leave the source only the part above VDD.

Oxide stress
------------

At ff_hot the supply is the 1.32 V limit itself, so every node that swings rail to rail puts
the limit across some device, and 20 to 60 mV of coupling on the gate, the pull-down node
and the inverters takes 28 of the 32 bootstrap devices to 1.32 to 1.38 V. The worst, 1.49 V,
is across the device that pulls up the top-plate PMOS gate, which falls 0.14 to 0.20 V below
ground at each hold edge. Between the bottom-plate switch turning off and the clamp turning
on, the bottom plate floats, so the top plate and the bottom plate have only the bottom
plate's parasitic to ground, and the gate pull-down drags both down through the top-plate
PMOS, which is still on. The bottom plate dips to -0.04 to -0.08 V and the PMOS gate, still
tied to it, further. Turning that PMOS off before the gate falls, without a path from the
top plate through the bottom plate into the source, is the next step. A 3 um clamp, a
weaker clamp inverter or a 1 um start-up device moved the worst figure by at most 0.02 V
(scratch runs of the stress testbench).

Status
------

The first-cut mux stays in the core. Its pedestal difference (-3.0 to -4.0 mV) is a
smaller calibration bias than this try's +4.7 to +7.9 mV, and it does not draw the DAC node
down. The try's cell, its aperture testbench and the stress testbench are not kept in the
tree, because the stress testbench has no bootstrapped device to read with the first-cut
mux.
