* alnflash analog core

* The comparator array comes first, so that a deck that places the array first draws the
* same mismatch for its comparators as the whole core does.
.subckt core vin refp refn clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 qs0 qs1 qs2 qs3 cal
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ lclk por_n vdda vddclk vssa

* comparator array
xarray refn refp qs0 qs1 qs2 qs3 qsb0 qsb1 qsb2 qsb3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 dac bus cclk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ vdda vssa comparator_array

* input mux, sampling switch and hold capacitor
xmux vin dac cal hold holdb cclk bus vdda vssa input_mux

* clock tree on its own supply pin
xclock clk hold holdb cclk lclk vddclk vssa clock_tree

* power-on reset
xpor vdda vssa por_n por

* quarter-line complements
* Each quarter line carries 21 wide tap gates, about 1 pF with its wire, so the complement
* gets a x8 driver to settle well inside the half cycle before the next hold edge.
xqinv0 qsb0 qs0 vdda vssa sg13g2_inv_8
xqinv1 qsb1 qs1 vdda vssa sg13g2_inv_8
xqinv2 qsb2 qs2 vdda vssa sg13g2_inv_8
xqinv3 qsb3 qs3 vdda vssa sg13g2_inv_8

* estimated wires
* quarter lines and their complements: 600 um of Metal3 at 0.15 fF/um
cqsline0 qs0 vssa 90f
cqsline1 qs1 vssa 90f
cqsline2 qs2 vssa 90f
cqsline3 qs3 vssa 90f
cqsbline0 qsb0 vssa 90f
cqsbline1 qsb1 vssa 90f
cqsbline2 qsb2 vssa 90f
cqsbline3 qsb3 vssa 90f
.ends core
