v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=t1}
C {iopin.sym} -200 20 0 0 {name=p2 lab=t2}
C {iopin.sym} -200 40 0 0 {name=p3 lab=t3}
C {iopin.sym} -200 60 0 0 {name=p4 lab=t4}
C {ipin.sym} -200 80 0 0 {name=p5 lab=q0}
C {ipin.sym} -200 100 0 0 {name=p6 lab=q1}
C {ipin.sym} -200 120 0 0 {name=p7 lab=q2}
C {ipin.sym} -200 140 0 0 {name=p8 lab=q3}
C {ipin.sym} -200 160 0 0 {name=p9 lab=qb0}
C {ipin.sym} -200 180 0 0 {name=p10 lab=qb1}
C {ipin.sym} -200 200 0 0 {name=p11 lab=qb2}
C {ipin.sym} -200 220 0 0 {name=p12 lab=qb3}
C {ipin.sym} -200 240 0 0 {name=p13 lab=s}
C {ipin.sym} -200 260 0 0 {name=p17 lab=sb}
C {iopin.sym} -200 280 0 0 {name=p14 lab=dac}
C {iopin.sym} -200 300 0 0 {name=p15 lab=vdd}
C {iopin.sym} -200 320 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MNQ0 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=q0}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=tile}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPQ0 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=tile}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=MNQ1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=t2}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=q1}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=tile}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPQ1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l13 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 sig_type=std_logic lab=tile}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MNQ2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1360 30 0 1 {name=l19 sig_type=std_logic lab=tile}
C {lab_pin.sym} 1360 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 200 0 0 {name=MPQ2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 230 0 1 {name=l21 sig_type=std_logic lab=t3}
C {lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 160 170 0 1 {name=l23 sig_type=std_logic lab=tile}
C {lab_pin.sym} 160 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MNQ3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l25 sig_type=std_logic lab=t4}
C {lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=q3}
C {lab_pin.sym} 460 230 0 1 {name=l27 sig_type=std_logic lab=tile}
C {lab_pin.sym} 460 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MPQ3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l29 sig_type=std_logic lab=t4}
C {lab_pin.sym} 720 200 0 0 {name=l30 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 760 170 0 1 {name=l31 sig_type=std_logic lab=tile}
C {lab_pin.sym} 760 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {24u each: 275 ohm at tt unboosted, kept with the boost for the top of the range} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNS l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=tile}
C {lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=s}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {24u as the quarter gates: the DAC line sees 21 of these, so it is not widened} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 200 0 0 {name=MPS l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 230 0 1 {name=l37 sig_type=std_logic lab=tile}
C {lab_pin.sym} 1320 200 0 0 {name=l38 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1360 170 0 1 {name=l39 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1360 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {gate from the select driver (sb), so no inverter here sees the boosted s} 1280 250 0 0 0.2 0.2 {}
