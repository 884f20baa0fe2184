v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {alnflash power-on reset} -200 -100 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {opin.sym} -200 40 0 0 {name=p3 lab=por_n}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R1 w=0.5u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 30 0 0 {name=l2 sig_type=std_logic lab=tap}
T {upper divider leg of 182 kohm puts the tap at 0.59 x VDD} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R2 w=0.5u l=500u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l3 sig_type=std_logic lab=tap}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {lower divider leg of 260 kohm, 2.7 uA through the divider at 1.2 V, so the tap follows a 100 ns ramp onto the gate of M1} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=M1 l=14.4u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l5 sig_type=std_logic lab=detect}
C {lab_pin.sym} 720 0 0 0 {name=l6 sig_type=std_logic lab=tap}
C {lab_pin.sym} 760 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {long, and wide enough that it sinks the pull-up current at its zero-temperature-coefficient gate voltage, so the release level does not move with temperature} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=0.5u l=1200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 30 0 0 {name=l10 sig_type=std_logic lab=detect}
T {detector load of 624 kohm, about 0.6 uA at the trip and 2 uA once tripped} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=M2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l11 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1320 0 0 0 {name=l12 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1360 30 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {latch that pulls detect low once tripped, so the trip snaps and M3 and M4 draw no static current} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1660 30 0 1 {name=l17 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {minimum inverter, a light load on the 610 kohm node} 1580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l19 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1920 0 0 0 {name=l20 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1960 30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {minimum inverter, a light load on the 610 kohm node} 1880 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=R4 w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l23 sig_type=std_logic lab=trip}
C {lab_pin.sym} 2240 30 0 0 {name=l24 sig_type=std_logic lab=delay}
T {204 kohm with C1 gives a time constant of about 200 ns} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 300 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 140 270 0 0 {name=l25 sig_type=std_logic lab=delay}
C {lab_pin.sym} 140 330 0 0 {name=l26 sig_type=std_logic lab=vss}
T {0.25 pF delays the release about 40 ns past the trip; the logic waits 131072 cycles after it} 80 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=delay}
C {lab_pin.sym} 460 330 0 1 {name=l29 sig_type=std_logic lab=por}
C {lab_pin.sym} 460 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {minimum inverter on the slow delay node} 380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 270 0 1 {name=l31 sig_type=std_logic lab=por}
C {lab_pin.sym} 720 300 0 0 {name=l32 sig_type=std_logic lab=delay}
C {lab_pin.sym} 760 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum inverter on the slow delay node} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l36 sig_type=std_logic lab=por}
C {lab_pin.sym} 1060 330 0 1 {name=l37 sig_type=std_logic lab=delay}
C {lab_pin.sym} 1060 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {weak keeper speeds the slow edge, and R4 can still pull the delay node down} 980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 300 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 330 0 0 {name=l40 sig_type=std_logic lab=por}
T {54 fF to VDD lifts por with the supply at the start of a fast ramp, while M5 is still off} 1280 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 300 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 270 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l42 sig_type=std_logic lab=por}
C {lab_pin.sym} 1660 330 0 1 {name=l43 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 1660 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {output inverter, drives one kit inverter} 1580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 270 0 1 {name=l45 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 1920 300 0 0 {name=l46 sig_type=std_logic lab=por}
C {lab_pin.sym} 1960 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output inverter, drives one kit inverter} 1880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 300 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 270 0 0 {name=l49 sig_type=std_logic lab=por_n}
C {lab_pin.sym} 2240 330 0 0 {name=l50 sig_type=std_logic lab=vss}
T {96 fF holds por_n low at the start of a fast ramp} 2180 350 0 0 0.2 0.2 {}
