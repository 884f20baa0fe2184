v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -200 20 0 0 {name=p2 lab=dac}
C {ipin.sym} -200 40 0 0 {name=p3 lab=cal}
C {ipin.sym} -200 60 0 0 {name=p4 lab=hold}
C {ipin.sym} -200 80 0 0 {name=p5 lab=holdb}
C {ipin.sym} -200 160 0 0 {name=p9 lab=cclk}
C {opin.sym} -200 100 0 0 {name=p6 lab=bus}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MNCB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l1 sig_type=std_logic lab=calb}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=cal}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {mode complement, static in each mode} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPCB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=calb}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {mode complement, static in each mode} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=MNVIN l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=vin}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=calb}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {VIN gate: wide so its level-dependent share of the tracking delay stays small} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPVIN l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l13 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {VIN gate: wide so its level-dependent share of the tracking delay stays small} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MNDAC l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 sig_type=std_logic lab=dac}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1360 30 0 1 {name=l19 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1360 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {DAC gate: matches the tap gates, 275 ohm worst at tt} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 200 0 0 {name=MPDAC l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 230 0 1 {name=l21 sig_type=std_logic lab=dac}
C {lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=calb}
C {lab_pin.sym} 160 170 0 1 {name=l23 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 160 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {DAC gate: matches the tap gates, 275 ohm worst at tt} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 200 0 0 {name=MNHOLD l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l25 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 460 230 0 1 {name=l27 sig_type=std_logic lab=bus}
C {lab_pin.sym} 460 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sampling switch: tracking delay against charge injection onto 0.5 pF} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MPHOLD l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l29 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 720 200 0 0 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 170 0 1 {name=l31 sig_type=std_logic lab=bus}
C {lab_pin.sym} 760 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {sampling switch: tracking delay against charge injection onto 0.5 pF} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C1 model=cap_cmim w=12.7u l=12.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l33 sig_type=std_logic lab=bus}
C {lab_pin.sym} 1040 230 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.24 pF hold: kT/C 130 uV rms, and half the charge each DAC step draws through the tap gates} 980 250 0 0 0.2 0.2 {}
C {capa.sym} 1340 200 0 0 {name=C2 m=1 value=120f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1340 170 0 0 {name=l35 sig_type=std_logic lab=bus}
C {lab_pin.sym} 1340 230 0 0 {name=l36 sig_type=std_logic lab=vss}
T {bus wire estimate: 600 um of Metal2 at 0.2 fF/um} 1280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MNKICK l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l90 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1620 200 0 0 {name=l91 sig_type=std_logic lab=bus}
C {lab_pin.sym} 1660 230 0 1 {name=l92 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1660 200 0 1 {name=l93 sig_type=std_logic lab=vss}
T {kick compensation at the input devices' length, so its inverted charge follows the bus less the threshold as theirs does. It returns that charge as cclk rises, ahead of the draw, so it is 2 um and not the 21 um of 15 input devices, sized with C3 for the least worst trip shift over the three corners} 1580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 200 0 0 {name=C3 model=cap_cmim w=2.24u l=2.24u m=1 spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=l94 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1940 230 0 0 {name=l95 sig_type=std_logic lab=bus}
T {7.5 fF fixed part of the kick compensation, sized with MNKICK} 1880 250 0 0 0.2 0.2 {}
