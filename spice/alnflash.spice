* alnflash macro

* The analog core and the logic, joined by the enables, tap selects, decisions and the
* logic's clock and reset.
.subckt alnflash vin refp refn clk recal code0 code1 code2 code3 cal_done vdda vddclk vddd vssa vssd
xcore vin refp refn clk
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 qs0 qs1 qs2 qs3 cal
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ lclk por_n vdda vddclk vssa core
xlogic lclk por_n recal
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29
+ d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 qs0 qs1 qs2 qs3 cal
+ code0 code1 code2 code3 cal_done vddd vssd logic
.ends alnflash
