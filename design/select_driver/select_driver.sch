v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 20 0 0 {name=p2 lab=line}
C {opin.sym} -200 40 0 0 {name=p3 lab=lineb}
C {iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=\{mult\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=nb}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small, to keep the logic output's load light} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MNA l=0.13u w=1u ng=1 m=\{mult\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 460 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twice the PMOS, so that nb falls fast on select} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MPD l=0.13u w=16u ng=1 m=\{mult\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=drive}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide, as the line and CB charge through the pass device before the kick} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MND l=0.13u w=2u ng=1 m=\{mult\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {discharges the line within about 1 ns of deselect} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MPI l=0.13u w=16u ng=1 m=\{mult\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1360 30 0 1 {name=l19 sig_type=std_logic lab=lineb}
C {lab_pin.sym} 1360 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {strong, so that on deselect the kick falls before the line has discharged and cannot pull it below ground} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 200 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=\{mult\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 170 0 1 {name=l21 sig_type=std_logic lab=lineb}
C {lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=drive}
C {lab_pin.sym} 160 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {weak, so lineb falls only once the line is charging} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=MPK l=0.13u w=12u ng=1 m=\{mult\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=lineb}
C {lab_pin.sym} 460 230 0 1 {name=l27 sig_type=std_logic lab=kick}
C {lab_pin.sym} 460 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lifts CB, 3.5 pF on a quarter line, in about 0.2 ns} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 200 0 0 {name=MNK l=0.13u w=6u ng=1 m=\{mult\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 720 200 0 0 {name=l30 sig_type=std_logic lab=lineb}
C {lab_pin.sym} 760 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {holds CB down while the charging line pulls on it} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNP l=0.13u w=24u ng=1 m=\{mult\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=line}
C {lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {pass: turns off once the line rises above VDD less VT, so the boost stays on the line} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 400 0 0 {name=CB model=cap_cmim w=12u l=12u m=\{mult\} spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l37 sig_type=std_logic lab=line}
C {lab_pin.sym} 740 430 0 1 {name=l38 sig_type=std_logic lab=kick}
T {boost: 0.22 pF a unit against about 70 fF of tile line, lifts it 0.34 to 0.55 V above VDD from ss_cold to ff_hot} 680 450 0 0 0.2 0.2 {}
T {mult = 1 for a tile line, 16 for a quarter line (20 quarter gates and wire)} 1040 450 0 0 0.2 0.2 {}
C {code_shown.sym} 1040 470 0 0 {name=size only_toplevel=false value=".param mult=1"}
