* alnflash comparator tile

* Tile j of the array: the ladder units from tap 4j-4 (bot) to the nominal tap 4j (top),
* the four quarter-tap switches of taps 4j-3 to 4j, and the three comparators on tap 4j.
* Wire loads are estimates until the tile is drawn and extracted.
.subckt tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s dac bus cclk en0 en1 en2 d0 d1 d2 vdd vss

* ladder and tap mux
xsegment bot t1 t2 t3 top vss ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s dac vdd vss tap_switch

* three comparators on the nominal tap
xcomp0 bus top cclk en0 d0 db0 vdd vss comparator
xcomp1 bus top cclk en1 d1 db1 vdd vss comparator
xcomp2 bus top cclk en2 d2 db2 vdd vss comparator

* estimated wires
* tap line to the three inn pins: about 20 um of Metal2 at 0.15 fF/um
ctapline top vss 3f
* tile select line from the logic: about 100 um
cselline s vss 15f
* DAC node share: one tile pitch (about 30 um) of the 600 um DAC line
cdacline dac vss 5f
* decision and enable lines to the logic: about 100 um each
cdline0 d0 vss 15f
cdline1 d1 vss 15f
cdline2 d2 vss 15f
cenline0 en0 vss 15f
cenline1 en1 vss 15f
cenline2 en2 vss 15f
.ends tile

* End tile (j = 20): the last four units up to VREFP and their switches, no comparators.
.subckt end_tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s dac vdd vss
xsegment bot t1 t2 t3 top vss ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s dac vdd vss tap_switch
cdacline dac vss 5f
.ends end_tile
