* alnflash comparator array

* Tiles 3 to 17 carry the 45 comparators, three on each threshold tap, and come first so
* that comparator 3(j-3)+m of tile j is drawn in index order. The end tiles and the VREFN
* tap switch follow.
.subckt comparator_array refn refp qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20 dac bus cclk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ vdda vssa

* comparator tiles
xtile3 t8 t12 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s3 sb3 dac bus cclk en0 en1 en2 d0 d1 d2 vdda vssa tile
xtile4 t12 t16 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s4 sb4 dac bus cclk en3 en4 en5 d3 d4 d5 vdda vssa tile
xtile5 t16 t20 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s5 sb5 dac bus cclk en6 en7 en8 d6 d7 d8 vdda vssa tile
xtile6 t20 t24 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s6 sb6 dac bus cclk en9 en10 en11 d9 d10 d11 vdda vssa tile
xtile7 t24 t28 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s7 sb7 dac bus cclk en12 en13 en14 d12 d13 d14 vdda vssa tile
xtile8 t28 t32 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s8 sb8 dac bus cclk en15 en16 en17 d15 d16 d17 vdda vssa tile
xtile9 t32 t36 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s9 sb9 dac bus cclk en18 en19 en20 d18 d19 d20 vdda vssa tile
xtile10 t36 t40 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s10 sb10 dac bus cclk en21 en22 en23 d21 d22 d23 vdda vssa tile
xtile11 t40 t44 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s11 sb11 dac bus cclk en24 en25 en26 d24 d25 d26 vdda vssa tile
xtile12 t44 t48 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s12 sb12 dac bus cclk en27 en28 en29 d27 d28 d29 vdda vssa tile
xtile13 t48 t52 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s13 sb13 dac bus cclk en30 en31 en32 d30 d31 d32 vdda vssa tile
xtile14 t52 t56 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s14 sb14 dac bus cclk en33 en34 en35 d33 d34 d35 vdda vssa tile
xtile15 t56 t60 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s15 sb15 dac bus cclk en36 en37 en38 d36 d37 d38 vdda vssa tile
xtile16 t60 t64 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s16 sb16 dac bus cclk en39 en40 en41 d39 d40 d41 vdda vssa tile
xtile17 t64 t68 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s17 sb17 dac bus cclk en42 en43 en44 d42 d43 d44 vdda vssa tile

* end tiles
xtile1 refn t4 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s1 sb1 dac vdda vssa end_tile
xtile2 t4 t8 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s2 sb2 dac vdda vssa end_tile
xtile18 t68 t72 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s18 sb18 dac vdda vssa end_tile
xtile19 t72 t76 qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s19 sb19 dac vdda vssa end_tile
xtile20 t76 refp qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3 s20 sb20 dac vdda vssa end_tile

* DAC step 0, the VREFN tap itself
* Its quarter gates are held on, so s0 alone selects VREFN whatever the quarter lines show.
xswitch0 refn refn refn refn vdda vdda vdda vdda vssa vssa vssa vssa s0 sb0 dac vdda vssa tap_switch
* estimated wires outside the tiles
* select line and its complement from each select driver: about 100 um each
cselline1 s1 vssa 15f
csbline1 sb1 vssa 15f
cselline2 s2 vssa 15f
csbline2 sb2 vssa 15f
cselline3 s3 vssa 15f
csbline3 sb3 vssa 15f
cselline4 s4 vssa 15f
csbline4 sb4 vssa 15f
cselline5 s5 vssa 15f
csbline5 sb5 vssa 15f
cselline6 s6 vssa 15f
csbline6 sb6 vssa 15f
cselline7 s7 vssa 15f
csbline7 sb7 vssa 15f
cselline8 s8 vssa 15f
csbline8 sb8 vssa 15f
cselline9 s9 vssa 15f
csbline9 sb9 vssa 15f
cselline10 s10 vssa 15f
csbline10 sb10 vssa 15f
cselline11 s11 vssa 15f
csbline11 sb11 vssa 15f
cselline12 s12 vssa 15f
csbline12 sb12 vssa 15f
cselline13 s13 vssa 15f
csbline13 sb13 vssa 15f
cselline14 s14 vssa 15f
csbline14 sb14 vssa 15f
cselline15 s15 vssa 15f
csbline15 sb15 vssa 15f
cselline16 s16 vssa 15f
csbline16 sb16 vssa 15f
cselline17 s17 vssa 15f
csbline17 sb17 vssa 15f
cselline18 s18 vssa 15f
csbline18 sb18 vssa 15f
cselline19 s19 vssa 15f
csbline19 sb19 vssa 15f
cselline20 s20 vssa 15f
csbline20 sb20 vssa 15f
* DAC line: one tile pitch (about 30 um) a tile, 20 tiles
cdacline dac vssa 100f
* decision and enable lines to the logic: about 100 um each
cdline0 d0 vssa 15f
cenline0 en0 vssa 15f
cdline1 d1 vssa 15f
cenline1 en1 vssa 15f
cdline2 d2 vssa 15f
cenline2 en2 vssa 15f
cdline3 d3 vssa 15f
cenline3 en3 vssa 15f
cdline4 d4 vssa 15f
cenline4 en4 vssa 15f
cdline5 d5 vssa 15f
cenline5 en5 vssa 15f
cdline6 d6 vssa 15f
cenline6 en6 vssa 15f
cdline7 d7 vssa 15f
cenline7 en7 vssa 15f
cdline8 d8 vssa 15f
cenline8 en8 vssa 15f
cdline9 d9 vssa 15f
cenline9 en9 vssa 15f
cdline10 d10 vssa 15f
cenline10 en10 vssa 15f
cdline11 d11 vssa 15f
cenline11 en11 vssa 15f
cdline12 d12 vssa 15f
cenline12 en12 vssa 15f
cdline13 d13 vssa 15f
cenline13 en13 vssa 15f
cdline14 d14 vssa 15f
cenline14 en14 vssa 15f
cdline15 d15 vssa 15f
cenline15 en15 vssa 15f
cdline16 d16 vssa 15f
cenline16 en16 vssa 15f
cdline17 d17 vssa 15f
cenline17 en17 vssa 15f
cdline18 d18 vssa 15f
cenline18 en18 vssa 15f
cdline19 d19 vssa 15f
cenline19 en19 vssa 15f
cdline20 d20 vssa 15f
cenline20 en20 vssa 15f
cdline21 d21 vssa 15f
cenline21 en21 vssa 15f
cdline22 d22 vssa 15f
cenline22 en22 vssa 15f
cdline23 d23 vssa 15f
cenline23 en23 vssa 15f
cdline24 d24 vssa 15f
cenline24 en24 vssa 15f
cdline25 d25 vssa 15f
cenline25 en25 vssa 15f
cdline26 d26 vssa 15f
cenline26 en26 vssa 15f
cdline27 d27 vssa 15f
cenline27 en27 vssa 15f
cdline28 d28 vssa 15f
cenline28 en28 vssa 15f
cdline29 d29 vssa 15f
cenline29 en29 vssa 15f
cdline30 d30 vssa 15f
cenline30 en30 vssa 15f
cdline31 d31 vssa 15f
cenline31 en31 vssa 15f
cdline32 d32 vssa 15f
cenline32 en32 vssa 15f
cdline33 d33 vssa 15f
cenline33 en33 vssa 15f
cdline34 d34 vssa 15f
cenline34 en34 vssa 15f
cdline35 d35 vssa 15f
cenline35 en35 vssa 15f
cdline36 d36 vssa 15f
cenline36 en36 vssa 15f
cdline37 d37 vssa 15f
cenline37 en37 vssa 15f
cdline38 d38 vssa 15f
cenline38 en38 vssa 15f
cdline39 d39 vssa 15f
cenline39 en39 vssa 15f
cdline40 d40 vssa 15f
cenline40 en40 vssa 15f
cdline41 d41 vssa 15f
cenline41 en41 vssa 15f
cdline42 d42 vssa 15f
cenline42 en42 vssa 15f
cdline43 d43 vssa 15f
cenline43 en43 vssa 15f
cdline44 d44 vssa 15f
cenline44 en44 vssa 15f
.ends comparator_array
