* alnflash logic interface

* The engine and encoder run in d_cosim from the Verilator library built by `make cosim`.
* Every signal enters and leaves through one kit standard cell at transistor level, so the
* analog side sees real input capacitance and real drive. The deck must include the kit's
* standard cell netlist and define the parameter vdd.
.subckt logic
+ clk por_n recal d0 d1 d2 d3 d4 d5 d6
+ d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ d17 d18 d19 d20 d21 d22 d23 d24 d25 d26
+ d27 d28 d29 d30 d31 d32 d33 d34 d35 d36
+ d37 d38 d39 d40 d41 d42 d43 d44 d45 d46
+ d47 d48 d49 d50 d51 d52 d53 d54 d55 d56
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39
+ en40 en41 en42 en43 en44 en45 en46 en47 en48 en49
+ en50 en51 en52 en53 en54 en55 en56 s0 s1 s2
+ s3 s4 s5 s6 s7 s8 s9 s10 s11 s12
+ s13 s14 s15 s16 s17 s18 s19 s20 q0 q1
+ q2 q3 cal code0 code1 code2 code3 cal_done vddd vssd

* input cells
xin_clk clk_b clk vddd vssd sg13g2_inv_1
xin_por_n por_n_b por_n vddd vssd sg13g2_inv_1
xin_recal recal_b recal vddd vssd sg13g2_inv_1
xin_d0 d0_b d0 vddd vssd sg13g2_inv_1
xin_d1 d1_b d1 vddd vssd sg13g2_inv_1
xin_d2 d2_b d2 vddd vssd sg13g2_inv_1
xin_d3 d3_b d3 vddd vssd sg13g2_inv_1
xin_d4 d4_b d4 vddd vssd sg13g2_inv_1
xin_d5 d5_b d5 vddd vssd sg13g2_inv_1
xin_d6 d6_b d6 vddd vssd sg13g2_inv_1
xin_d7 d7_b d7 vddd vssd sg13g2_inv_1
xin_d8 d8_b d8 vddd vssd sg13g2_inv_1
xin_d9 d9_b d9 vddd vssd sg13g2_inv_1
xin_d10 d10_b d10 vddd vssd sg13g2_inv_1
xin_d11 d11_b d11 vddd vssd sg13g2_inv_1
xin_d12 d12_b d12 vddd vssd sg13g2_inv_1
xin_d13 d13_b d13 vddd vssd sg13g2_inv_1
xin_d14 d14_b d14 vddd vssd sg13g2_inv_1
xin_d15 d15_b d15 vddd vssd sg13g2_inv_1
xin_d16 d16_b d16 vddd vssd sg13g2_inv_1
xin_d17 d17_b d17 vddd vssd sg13g2_inv_1
xin_d18 d18_b d18 vddd vssd sg13g2_inv_1
xin_d19 d19_b d19 vddd vssd sg13g2_inv_1
xin_d20 d20_b d20 vddd vssd sg13g2_inv_1
xin_d21 d21_b d21 vddd vssd sg13g2_inv_1
xin_d22 d22_b d22 vddd vssd sg13g2_inv_1
xin_d23 d23_b d23 vddd vssd sg13g2_inv_1
xin_d24 d24_b d24 vddd vssd sg13g2_inv_1
xin_d25 d25_b d25 vddd vssd sg13g2_inv_1
xin_d26 d26_b d26 vddd vssd sg13g2_inv_1
xin_d27 d27_b d27 vddd vssd sg13g2_inv_1
xin_d28 d28_b d28 vddd vssd sg13g2_inv_1
xin_d29 d29_b d29 vddd vssd sg13g2_inv_1
xin_d30 d30_b d30 vddd vssd sg13g2_inv_1
xin_d31 d31_b d31 vddd vssd sg13g2_inv_1
xin_d32 d32_b d32 vddd vssd sg13g2_inv_1
xin_d33 d33_b d33 vddd vssd sg13g2_inv_1
xin_d34 d34_b d34 vddd vssd sg13g2_inv_1
xin_d35 d35_b d35 vddd vssd sg13g2_inv_1
xin_d36 d36_b d36 vddd vssd sg13g2_inv_1
xin_d37 d37_b d37 vddd vssd sg13g2_inv_1
xin_d38 d38_b d38 vddd vssd sg13g2_inv_1
xin_d39 d39_b d39 vddd vssd sg13g2_inv_1
xin_d40 d40_b d40 vddd vssd sg13g2_inv_1
xin_d41 d41_b d41 vddd vssd sg13g2_inv_1
xin_d42 d42_b d42 vddd vssd sg13g2_inv_1
xin_d43 d43_b d43 vddd vssd sg13g2_inv_1
xin_d44 d44_b d44 vddd vssd sg13g2_inv_1
xin_d45 d45_b d45 vddd vssd sg13g2_inv_1
xin_d46 d46_b d46 vddd vssd sg13g2_inv_1
xin_d47 d47_b d47 vddd vssd sg13g2_inv_1
xin_d48 d48_b d48 vddd vssd sg13g2_inv_1
xin_d49 d49_b d49 vddd vssd sg13g2_inv_1
xin_d50 d50_b d50 vddd vssd sg13g2_inv_1
xin_d51 d51_b d51 vddd vssd sg13g2_inv_1
xin_d52 d52_b d52 vddd vssd sg13g2_inv_1
xin_d53 d53_b d53 vddd vssd sg13g2_inv_1
xin_d54 d54_b d54 vddd vssd sg13g2_inv_1
xin_d55 d55_b d55 vddd vssd sg13g2_inv_1
xin_d56 d56_b d56 vddd vssd sg13g2_inv_1

* flop input and local wire after each input cell: about 3 fF
cin_clk clk_b vssd 3f
cin_por_n por_n_b vssd 3f
cin_recal recal_b vssd 3f
cin_d0 d0_b vssd 3f
cin_d1 d1_b vssd 3f
cin_d2 d2_b vssd 3f
cin_d3 d3_b vssd 3f
cin_d4 d4_b vssd 3f
cin_d5 d5_b vssd 3f
cin_d6 d6_b vssd 3f
cin_d7 d7_b vssd 3f
cin_d8 d8_b vssd 3f
cin_d9 d9_b vssd 3f
cin_d10 d10_b vssd 3f
cin_d11 d11_b vssd 3f
cin_d12 d12_b vssd 3f
cin_d13 d13_b vssd 3f
cin_d14 d14_b vssd 3f
cin_d15 d15_b vssd 3f
cin_d16 d16_b vssd 3f
cin_d17 d17_b vssd 3f
cin_d18 d18_b vssd 3f
cin_d19 d19_b vssd 3f
cin_d20 d20_b vssd 3f
cin_d21 d21_b vssd 3f
cin_d22 d22_b vssd 3f
cin_d23 d23_b vssd 3f
cin_d24 d24_b vssd 3f
cin_d25 d25_b vssd 3f
cin_d26 d26_b vssd 3f
cin_d27 d27_b vssd 3f
cin_d28 d28_b vssd 3f
cin_d29 d29_b vssd 3f
cin_d30 d30_b vssd 3f
cin_d31 d31_b vssd 3f
cin_d32 d32_b vssd 3f
cin_d33 d33_b vssd 3f
cin_d34 d34_b vssd 3f
cin_d35 d35_b vssd 3f
cin_d36 d36_b vssd 3f
cin_d37 d37_b vssd 3f
cin_d38 d38_b vssd 3f
cin_d39 d39_b vssd 3f
cin_d40 d40_b vssd 3f
cin_d41 d41_b vssd 3f
cin_d42 d42_b vssd 3f
cin_d43 d43_b vssd 3f
cin_d44 d44_b vssd 3f
cin_d45 d45_b vssd 3f
cin_d46 d46_b vssd 3f
cin_d47 d47_b vssd 3f
cin_d48 d48_b vssd 3f
cin_d49 d49_b vssd 3f
cin_d50 d50_b vssd 3f
cin_d51 d51_b vssd 3f
cin_d52 d52_b vssd 3f
cin_d53 d53_b vssd 3f
cin_d54 d54_b vssd 3f
cin_d55 d55_b vssd 3f
cin_d56 d56_b vssd 3f

* input bridges
abridge_clk [clk_b] [clk_digital_b] input_bridge
abridge_por_n [por_n_b] [por_n_digital_b] input_bridge
abridge_recal [recal_b] [recal_digital_b] input_bridge
abridge_d0 [d0_b] [d0_digital_b] input_bridge
abridge_d1 [d1_b] [d1_digital_b] input_bridge
abridge_d2 [d2_b] [d2_digital_b] input_bridge
abridge_d3 [d3_b] [d3_digital_b] input_bridge
abridge_d4 [d4_b] [d4_digital_b] input_bridge
abridge_d5 [d5_b] [d5_digital_b] input_bridge
abridge_d6 [d6_b] [d6_digital_b] input_bridge
abridge_d7 [d7_b] [d7_digital_b] input_bridge
abridge_d8 [d8_b] [d8_digital_b] input_bridge
abridge_d9 [d9_b] [d9_digital_b] input_bridge
abridge_d10 [d10_b] [d10_digital_b] input_bridge
abridge_d11 [d11_b] [d11_digital_b] input_bridge
abridge_d12 [d12_b] [d12_digital_b] input_bridge
abridge_d13 [d13_b] [d13_digital_b] input_bridge
abridge_d14 [d14_b] [d14_digital_b] input_bridge
abridge_d15 [d15_b] [d15_digital_b] input_bridge
abridge_d16 [d16_b] [d16_digital_b] input_bridge
abridge_d17 [d17_b] [d17_digital_b] input_bridge
abridge_d18 [d18_b] [d18_digital_b] input_bridge
abridge_d19 [d19_b] [d19_digital_b] input_bridge
abridge_d20 [d20_b] [d20_digital_b] input_bridge
abridge_d21 [d21_b] [d21_digital_b] input_bridge
abridge_d22 [d22_b] [d22_digital_b] input_bridge
abridge_d23 [d23_b] [d23_digital_b] input_bridge
abridge_d24 [d24_b] [d24_digital_b] input_bridge
abridge_d25 [d25_b] [d25_digital_b] input_bridge
abridge_d26 [d26_b] [d26_digital_b] input_bridge
abridge_d27 [d27_b] [d27_digital_b] input_bridge
abridge_d28 [d28_b] [d28_digital_b] input_bridge
abridge_d29 [d29_b] [d29_digital_b] input_bridge
abridge_d30 [d30_b] [d30_digital_b] input_bridge
abridge_d31 [d31_b] [d31_digital_b] input_bridge
abridge_d32 [d32_b] [d32_digital_b] input_bridge
abridge_d33 [d33_b] [d33_digital_b] input_bridge
abridge_d34 [d34_b] [d34_digital_b] input_bridge
abridge_d35 [d35_b] [d35_digital_b] input_bridge
abridge_d36 [d36_b] [d36_digital_b] input_bridge
abridge_d37 [d37_b] [d37_digital_b] input_bridge
abridge_d38 [d38_b] [d38_digital_b] input_bridge
abridge_d39 [d39_b] [d39_digital_b] input_bridge
abridge_d40 [d40_b] [d40_digital_b] input_bridge
abridge_d41 [d41_b] [d41_digital_b] input_bridge
abridge_d42 [d42_b] [d42_digital_b] input_bridge
abridge_d43 [d43_b] [d43_digital_b] input_bridge
abridge_d44 [d44_b] [d44_digital_b] input_bridge
abridge_d45 [d45_b] [d45_digital_b] input_bridge
abridge_d46 [d46_b] [d46_digital_b] input_bridge
abridge_d47 [d47_b] [d47_digital_b] input_bridge
abridge_d48 [d48_b] [d48_digital_b] input_bridge
abridge_d49 [d49_b] [d49_digital_b] input_bridge
abridge_d50 [d50_b] [d50_digital_b] input_bridge
abridge_d51 [d51_b] [d51_digital_b] input_bridge
abridge_d52 [d52_b] [d52_digital_b] input_bridge
abridge_d53 [d53_b] [d53_digital_b] input_bridge
abridge_d54 [d54_b] [d54_digital_b] input_bridge
abridge_d55 [d55_b] [d55_digital_b] input_bridge
abridge_d56 [d56_b] [d56_digital_b] input_bridge

* logic
* d_cosim lists each vector word from its top bit down, so the inputs run din[59] .. din[0]
* and the outputs dout[87] .. dout[0]. The ~ undoes the input inverters and, on every output
* that leaves through an inverter, that inverter.
acosim [
+ ~d56_digital_b ~d55_digital_b ~d54_digital_b ~d53_digital_b ~d52_digital_b ~d51_digital_b ~d50_digital_b ~d49_digital_b ~d48_digital_b ~d47_digital_b
+ ~d46_digital_b ~d45_digital_b ~d44_digital_b ~d43_digital_b ~d42_digital_b ~d41_digital_b ~d40_digital_b ~d39_digital_b ~d38_digital_b ~d37_digital_b
+ ~d36_digital_b ~d35_digital_b ~d34_digital_b ~d33_digital_b ~d32_digital_b ~d31_digital_b ~d30_digital_b ~d29_digital_b ~d28_digital_b ~d27_digital_b
+ ~d26_digital_b ~d25_digital_b ~d24_digital_b ~d23_digital_b ~d22_digital_b ~d21_digital_b ~d20_digital_b ~d19_digital_b ~d18_digital_b ~d17_digital_b
+ ~d16_digital_b ~d15_digital_b ~d14_digital_b ~d13_digital_b ~d12_digital_b ~d11_digital_b ~d10_digital_b ~d9_digital_b ~d8_digital_b ~d7_digital_b
+ ~d6_digital_b ~d5_digital_b ~d4_digital_b ~d3_digital_b ~d2_digital_b ~d1_digital_b ~d0_digital_b ~recal_digital_b ~por_n_digital_b ~clk_digital_b
+ ] [
+ ~cal_done_digital ~code3_digital ~code2_digital ~code1_digital ~code0_digital cal_digital q3_digital q2_digital q1_digital q0_digital
+ ~s20_digital ~s19_digital ~s18_digital ~s17_digital ~s16_digital ~s15_digital ~s14_digital ~s13_digital ~s12_digital ~s11_digital
+ ~s10_digital ~s9_digital ~s8_digital ~s7_digital ~s6_digital ~s5_digital ~s4_digital ~s3_digital ~s2_digital ~s1_digital
+ ~s0_digital ~en56_digital ~en55_digital ~en54_digital ~en53_digital ~en52_digital ~en51_digital ~en50_digital ~en49_digital ~en48_digital
+ ~en47_digital ~en46_digital ~en45_digital ~en44_digital ~en43_digital ~en42_digital ~en41_digital ~en40_digital ~en39_digital ~en38_digital
+ ~en37_digital ~en36_digital ~en35_digital ~en34_digital ~en33_digital ~en32_digital ~en31_digital ~en30_digital ~en29_digital ~en28_digital
+ ~en27_digital ~en26_digital ~en25_digital ~en24_digital ~en23_digital ~en22_digital ~en21_digital ~en20_digital ~en19_digital ~en18_digital
+ ~en17_digital ~en16_digital ~en15_digital ~en14_digital ~en13_digital ~en12_digital ~en11_digital ~en10_digital ~en9_digital ~en8_digital
+ ~en7_digital ~en6_digital ~en5_digital ~en4_digital ~en3_digital ~en2_digital ~en1_digital ~en0_digital
+ ] alnflash_cosim

* output bridges
abridge_en0 [en0_digital] [en0_cell] output_bridge
abridge_en1 [en1_digital] [en1_cell] output_bridge
abridge_en2 [en2_digital] [en2_cell] output_bridge
abridge_en3 [en3_digital] [en3_cell] output_bridge
abridge_en4 [en4_digital] [en4_cell] output_bridge
abridge_en5 [en5_digital] [en5_cell] output_bridge
abridge_en6 [en6_digital] [en6_cell] output_bridge
abridge_en7 [en7_digital] [en7_cell] output_bridge
abridge_en8 [en8_digital] [en8_cell] output_bridge
abridge_en9 [en9_digital] [en9_cell] output_bridge
abridge_en10 [en10_digital] [en10_cell] output_bridge
abridge_en11 [en11_digital] [en11_cell] output_bridge
abridge_en12 [en12_digital] [en12_cell] output_bridge
abridge_en13 [en13_digital] [en13_cell] output_bridge
abridge_en14 [en14_digital] [en14_cell] output_bridge
abridge_en15 [en15_digital] [en15_cell] output_bridge
abridge_en16 [en16_digital] [en16_cell] output_bridge
abridge_en17 [en17_digital] [en17_cell] output_bridge
abridge_en18 [en18_digital] [en18_cell] output_bridge
abridge_en19 [en19_digital] [en19_cell] output_bridge
abridge_en20 [en20_digital] [en20_cell] output_bridge
abridge_en21 [en21_digital] [en21_cell] output_bridge
abridge_en22 [en22_digital] [en22_cell] output_bridge
abridge_en23 [en23_digital] [en23_cell] output_bridge
abridge_en24 [en24_digital] [en24_cell] output_bridge
abridge_en25 [en25_digital] [en25_cell] output_bridge
abridge_en26 [en26_digital] [en26_cell] output_bridge
abridge_en27 [en27_digital] [en27_cell] output_bridge
abridge_en28 [en28_digital] [en28_cell] output_bridge
abridge_en29 [en29_digital] [en29_cell] output_bridge
abridge_en30 [en30_digital] [en30_cell] output_bridge
abridge_en31 [en31_digital] [en31_cell] output_bridge
abridge_en32 [en32_digital] [en32_cell] output_bridge
abridge_en33 [en33_digital] [en33_cell] output_bridge
abridge_en34 [en34_digital] [en34_cell] output_bridge
abridge_en35 [en35_digital] [en35_cell] output_bridge
abridge_en36 [en36_digital] [en36_cell] output_bridge
abridge_en37 [en37_digital] [en37_cell] output_bridge
abridge_en38 [en38_digital] [en38_cell] output_bridge
abridge_en39 [en39_digital] [en39_cell] output_bridge
abridge_en40 [en40_digital] [en40_cell] output_bridge
abridge_en41 [en41_digital] [en41_cell] output_bridge
abridge_en42 [en42_digital] [en42_cell] output_bridge
abridge_en43 [en43_digital] [en43_cell] output_bridge
abridge_en44 [en44_digital] [en44_cell] output_bridge
abridge_en45 [en45_digital] [en45_cell] output_bridge
abridge_en46 [en46_digital] [en46_cell] output_bridge
abridge_en47 [en47_digital] [en47_cell] output_bridge
abridge_en48 [en48_digital] [en48_cell] output_bridge
abridge_en49 [en49_digital] [en49_cell] output_bridge
abridge_en50 [en50_digital] [en50_cell] output_bridge
abridge_en51 [en51_digital] [en51_cell] output_bridge
abridge_en52 [en52_digital] [en52_cell] output_bridge
abridge_en53 [en53_digital] [en53_cell] output_bridge
abridge_en54 [en54_digital] [en54_cell] output_bridge
abridge_en55 [en55_digital] [en55_cell] output_bridge
abridge_en56 [en56_digital] [en56_cell] output_bridge
abridge_s0 [s0_digital] [s0_cell] output_bridge
abridge_s1 [s1_digital] [s1_cell] output_bridge
abridge_s2 [s2_digital] [s2_cell] output_bridge
abridge_s3 [s3_digital] [s3_cell] output_bridge
abridge_s4 [s4_digital] [s4_cell] output_bridge
abridge_s5 [s5_digital] [s5_cell] output_bridge
abridge_s6 [s6_digital] [s6_cell] output_bridge
abridge_s7 [s7_digital] [s7_cell] output_bridge
abridge_s8 [s8_digital] [s8_cell] output_bridge
abridge_s9 [s9_digital] [s9_cell] output_bridge
abridge_s10 [s10_digital] [s10_cell] output_bridge
abridge_s11 [s11_digital] [s11_cell] output_bridge
abridge_s12 [s12_digital] [s12_cell] output_bridge
abridge_s13 [s13_digital] [s13_cell] output_bridge
abridge_s14 [s14_digital] [s14_cell] output_bridge
abridge_s15 [s15_digital] [s15_cell] output_bridge
abridge_s16 [s16_digital] [s16_cell] output_bridge
abridge_s17 [s17_digital] [s17_cell] output_bridge
abridge_s18 [s18_digital] [s18_cell] output_bridge
abridge_s19 [s19_digital] [s19_cell] output_bridge
abridge_s20 [s20_digital] [s20_cell] output_bridge
abridge_q0 [q0_digital] [q0_cell] output_bridge
abridge_q1 [q1_digital] [q1_cell] output_bridge
abridge_q2 [q2_digital] [q2_cell] output_bridge
abridge_q3 [q3_digital] [q3_cell] output_bridge
abridge_cal [cal_digital] [cal_cell] output_bridge
abridge_code0 [code0_digital] [code0_cell] output_bridge
abridge_code1 [code1_digital] [code1_cell] output_bridge
abridge_code2 [code2_digital] [code2_cell] output_bridge
abridge_code3 [code3_digital] [code3_cell] output_bridge
abridge_cal_done [cal_done_digital] [cal_done_cell] output_bridge

* output cells
* The quarter lines and cal run the length of the array, so they leave through buffers.
xout_en0 en0 en0_cell vddd vssd sg13g2_inv_1
xout_en1 en1 en1_cell vddd vssd sg13g2_inv_1
xout_en2 en2 en2_cell vddd vssd sg13g2_inv_1
xout_en3 en3 en3_cell vddd vssd sg13g2_inv_1
xout_en4 en4 en4_cell vddd vssd sg13g2_inv_1
xout_en5 en5 en5_cell vddd vssd sg13g2_inv_1
xout_en6 en6 en6_cell vddd vssd sg13g2_inv_1
xout_en7 en7 en7_cell vddd vssd sg13g2_inv_1
xout_en8 en8 en8_cell vddd vssd sg13g2_inv_1
xout_en9 en9 en9_cell vddd vssd sg13g2_inv_1
xout_en10 en10 en10_cell vddd vssd sg13g2_inv_1
xout_en11 en11 en11_cell vddd vssd sg13g2_inv_1
xout_en12 en12 en12_cell vddd vssd sg13g2_inv_1
xout_en13 en13 en13_cell vddd vssd sg13g2_inv_1
xout_en14 en14 en14_cell vddd vssd sg13g2_inv_1
xout_en15 en15 en15_cell vddd vssd sg13g2_inv_1
xout_en16 en16 en16_cell vddd vssd sg13g2_inv_1
xout_en17 en17 en17_cell vddd vssd sg13g2_inv_1
xout_en18 en18 en18_cell vddd vssd sg13g2_inv_1
xout_en19 en19 en19_cell vddd vssd sg13g2_inv_1
xout_en20 en20 en20_cell vddd vssd sg13g2_inv_1
xout_en21 en21 en21_cell vddd vssd sg13g2_inv_1
xout_en22 en22 en22_cell vddd vssd sg13g2_inv_1
xout_en23 en23 en23_cell vddd vssd sg13g2_inv_1
xout_en24 en24 en24_cell vddd vssd sg13g2_inv_1
xout_en25 en25 en25_cell vddd vssd sg13g2_inv_1
xout_en26 en26 en26_cell vddd vssd sg13g2_inv_1
xout_en27 en27 en27_cell vddd vssd sg13g2_inv_1
xout_en28 en28 en28_cell vddd vssd sg13g2_inv_1
xout_en29 en29 en29_cell vddd vssd sg13g2_inv_1
xout_en30 en30 en30_cell vddd vssd sg13g2_inv_1
xout_en31 en31 en31_cell vddd vssd sg13g2_inv_1
xout_en32 en32 en32_cell vddd vssd sg13g2_inv_1
xout_en33 en33 en33_cell vddd vssd sg13g2_inv_1
xout_en34 en34 en34_cell vddd vssd sg13g2_inv_1
xout_en35 en35 en35_cell vddd vssd sg13g2_inv_1
xout_en36 en36 en36_cell vddd vssd sg13g2_inv_1
xout_en37 en37 en37_cell vddd vssd sg13g2_inv_1
xout_en38 en38 en38_cell vddd vssd sg13g2_inv_1
xout_en39 en39 en39_cell vddd vssd sg13g2_inv_1
xout_en40 en40 en40_cell vddd vssd sg13g2_inv_1
xout_en41 en41 en41_cell vddd vssd sg13g2_inv_1
xout_en42 en42 en42_cell vddd vssd sg13g2_inv_1
xout_en43 en43 en43_cell vddd vssd sg13g2_inv_1
xout_en44 en44 en44_cell vddd vssd sg13g2_inv_1
xout_en45 en45 en45_cell vddd vssd sg13g2_inv_1
xout_en46 en46 en46_cell vddd vssd sg13g2_inv_1
xout_en47 en47 en47_cell vddd vssd sg13g2_inv_1
xout_en48 en48 en48_cell vddd vssd sg13g2_inv_1
xout_en49 en49 en49_cell vddd vssd sg13g2_inv_1
xout_en50 en50 en50_cell vddd vssd sg13g2_inv_1
xout_en51 en51 en51_cell vddd vssd sg13g2_inv_1
xout_en52 en52 en52_cell vddd vssd sg13g2_inv_1
xout_en53 en53 en53_cell vddd vssd sg13g2_inv_1
xout_en54 en54 en54_cell vddd vssd sg13g2_inv_1
xout_en55 en55 en55_cell vddd vssd sg13g2_inv_1
xout_en56 en56 en56_cell vddd vssd sg13g2_inv_1
xout_s0 s0 s0_cell vddd vssd sg13g2_inv_1
xout_s1 s1 s1_cell vddd vssd sg13g2_inv_1
xout_s2 s2 s2_cell vddd vssd sg13g2_inv_1
xout_s3 s3 s3_cell vddd vssd sg13g2_inv_1
xout_s4 s4 s4_cell vddd vssd sg13g2_inv_1
xout_s5 s5 s5_cell vddd vssd sg13g2_inv_1
xout_s6 s6 s6_cell vddd vssd sg13g2_inv_1
xout_s7 s7 s7_cell vddd vssd sg13g2_inv_1
xout_s8 s8 s8_cell vddd vssd sg13g2_inv_1
xout_s9 s9 s9_cell vddd vssd sg13g2_inv_1
xout_s10 s10 s10_cell vddd vssd sg13g2_inv_1
xout_s11 s11 s11_cell vddd vssd sg13g2_inv_1
xout_s12 s12 s12_cell vddd vssd sg13g2_inv_1
xout_s13 s13 s13_cell vddd vssd sg13g2_inv_1
xout_s14 s14 s14_cell vddd vssd sg13g2_inv_1
xout_s15 s15 s15_cell vddd vssd sg13g2_inv_1
xout_s16 s16 s16_cell vddd vssd sg13g2_inv_1
xout_s17 s17 s17_cell vddd vssd sg13g2_inv_1
xout_s18 s18 s18_cell vddd vssd sg13g2_inv_1
xout_s19 s19 s19_cell vddd vssd sg13g2_inv_1
xout_s20 s20 s20_cell vddd vssd sg13g2_inv_1
xout_q0 q0 q0_cell vddd vssd sg13g2_buf_8
xout_q1 q1 q1_cell vddd vssd sg13g2_buf_8
xout_q2 q2 q2_cell vddd vssd sg13g2_buf_8
xout_q3 q3 q3_cell vddd vssd sg13g2_buf_8
xout_cal cal cal_cell vddd vssd sg13g2_buf_1
xout_code0 code0 code0_cell vddd vssd sg13g2_inv_1
xout_code1 code1 code1_cell vddd vssd sg13g2_inv_1
xout_code2 code2 code2_cell vddd vssd sg13g2_inv_1
xout_code3 code3 code3_cell vddd vssd sg13g2_inv_1
xout_cal_done cal_done cal_done_cell vddd vssd sg13g2_inv_1

* bridge and logic timing
* The boundary cells carry the real delays, so the bridges and d_cosim only order events.
* Their delays are kept at 10 to 20 ps, well below a flop's clock-to-output and far below the
* 1 ns XSPICE default, which would shift every control and capture by a fifth of a cycle.
* The output ramps of 30 ps stand in for the edge of the flop that drives each output cell.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p
.model alnflash_cosim d_cosim simulation="$ROOT/build/cosim/alnflash_cosim.so" delay=20p
.ends logic
