* alnflash comparator tile

* Tile j holds the ladder units from tap 4j-4 (bot) to the nominal tap 4j (top), the
* switches of taps 4j-3 to 4j, and the three comparators on tap 4j. Wire loads are
* estimates until the tile is drawn and extracted.
.subckt tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac bus cclk en0 en1 en2 d0 d1 d2 vdda vssa

* comparators on the nominal tap
xcomp0 bus top cclk en0 d0 db0 vdda vssa comparator
xcomp1 bus top cclk en1 d1 db1 vdda vssa comparator
xcomp2 bus top cclk en2 d2 db2 vdda vssa comparator

* ladder and tap mux
xsegment bot t1 t2 t3 top vssa ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa tap_switch

* estimated wires
* tap line to the three inn pins: about 20 um of Metal2 at 0.15 fF/um
ctapline top vssa 3f
* tile select line and its complement from the select driver: about 100 um each
cselline s vssa 15f
csbline sb vssa 15f
* DAC node share: one tile pitch (about 30 um) of the 600 um DAC line
cdacline dac vssa 5f
* decision and enable lines to the logic: about 100 um each
cdline0 d0 vssa 15f
cdline1 d1 vssa 15f
cdline2 d2 vssa 15f
cenline0 en0 vssa 15f
cenline1 en1 vssa 15f
cenline2 en2 vssa 15f
.ends tile

* End tile: four ladder units and their switches, no comparators (tiles 1, 2 and 18 to 20).
.subckt end_tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa
xsegment bot t1 t2 t3 top vssa ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa tap_switch
cselline s vssa 15f
csbline sb vssa 15f
cdacline dac vssa 5f
.ends end_tile
