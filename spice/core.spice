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
xarray refn refp ql0 ql1 ql2 ql3 qlb0 qlb1 qlb2 qlb3
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 slb16 slb17 slb18 slb19 slb20
+ dac bus cclk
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

* tap-mux line drivers
* They follow every other block, so that the mismatch draws of the array and the rest stay as they were.
* A quarter line carries 20 quarter gates and its wire, about 16 times the load of a tile line.
xqdrv0 qs0 ql0 qlb0 vdda vssa select_driver mult=16
xqdrv1 qs1 ql1 qlb1 vdda vssa select_driver mult=16
xqdrv2 qs2 ql2 qlb2 vdda vssa select_driver mult=16
xqdrv3 qs3 ql3 qlb3 vdda vssa select_driver mult=16
xsdrv0 s0 sl0 slb0 vdda vssa select_driver
xsdrv1 s1 sl1 slb1 vdda vssa select_driver
xsdrv2 s2 sl2 slb2 vdda vssa select_driver
xsdrv3 s3 sl3 slb3 vdda vssa select_driver
xsdrv4 s4 sl4 slb4 vdda vssa select_driver
xsdrv5 s5 sl5 slb5 vdda vssa select_driver
xsdrv6 s6 sl6 slb6 vdda vssa select_driver
xsdrv7 s7 sl7 slb7 vdda vssa select_driver
xsdrv8 s8 sl8 slb8 vdda vssa select_driver
xsdrv9 s9 sl9 slb9 vdda vssa select_driver
xsdrv10 s10 sl10 slb10 vdda vssa select_driver
xsdrv11 s11 sl11 slb11 vdda vssa select_driver
xsdrv12 s12 sl12 slb12 vdda vssa select_driver
xsdrv13 s13 sl13 slb13 vdda vssa select_driver
xsdrv14 s14 sl14 slb14 vdda vssa select_driver
xsdrv15 s15 sl15 slb15 vdda vssa select_driver
xsdrv16 s16 sl16 slb16 vdda vssa select_driver
xsdrv17 s17 sl17 slb17 vdda vssa select_driver
xsdrv18 s18 sl18 slb18 vdda vssa select_driver
xsdrv19 s19 sl19 slb19 vdda vssa select_driver
xsdrv20 s20 sl20 slb20 vdda vssa select_driver

* estimated wires
* quarter lines and their complements: 600 um of Metal3 at 0.15 fF/um
cqline0 ql0 vssa 90f
cqline1 ql1 vssa 90f
cqline2 ql2 vssa 90f
cqline3 ql3 vssa 90f
cqbline0 qlb0 vssa 90f
cqbline1 qlb1 vssa 90f
cqbline2 qlb2 vssa 90f
cqbline3 qlb3 vssa 90f
.ends core
