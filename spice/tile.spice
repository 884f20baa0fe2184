* alnflash comparator tile

* Tile j holds the ladder units from tap 4j-4 (bot) to the nominal tap 4j (top), the
* switches of taps 4j-3 to 4j, and the three comparators on tap 4j. The tile is drawn
* (layout/tile.tcl), so its own wires come from the extraction, and the lines that leave
* it carry their estimated loads in the comparator array.
.subckt tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac bus cclk en0 en1 en2 d0 d1 d2 vdda vssa

* comparators on the nominal tap
xcomp0 bus top cclk en0 d0 db0 vdda vssa comparator
xcomp1 bus top cclk en1 d1 db1 vdda vssa comparator
xcomp2 bus top cclk en2 d2 db2 vdda vssa comparator

* ladder and tap mux
xsegment bot t1 t2 t3 top vssa ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa tap_switch
.ends tile

* End tile: four ladder units and their switches, no comparators (tiles 1, 2 and 18 to 20).
.subckt end_tile bot top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa
xsegment bot t1 t2 t3 top vssa ladder_segment
xswitch t1 t2 t3 top qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s sb dac vdda vssa tap_switch
.ends end_tile
