v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {opin.sym} -200 20 0 0 {name=p2 lab=hold}
C {opin.sym} -200 40 0 0 {name=p3 lab=holdb}
C {opin.sym} -200 60 0 0 {name=p4 lab=cclk}
C {opin.sym} -200 80 0 0 {name=p5 lab=lclk}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 0 {name=MNIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 120 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 160 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input buffer: a light load on the pin} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input buffer: a light load on the pin} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=MNIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -30 0 1 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 0 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 760 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input buffer: fans out to the hold and clock gates} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPIN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {input buffer: fans out to the hold and clock gates} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MNHBA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l17 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1320 0 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1360 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {holdb driver: the sampling switch NMOS gate, about 60 fF} 1280 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 200 0 0 {name=MNHBB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 170 0 1 {name=l21 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=late}
C {lab_pin.sym} 160 230 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {holdb driver: the sampling switch NMOS gate, about 60 fF} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=MPHBA l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 230 0 1 {name=l25 sig_type=std_logic lab=p_hb}
C {lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 170 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {holdb driver: the sampling switch NMOS gate, about 60 fF} 380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 200 0 0 {name=MPHBB l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 1 {name=l29 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 720 200 0 0 {name=l30 sig_type=std_logic lab=late}
C {lab_pin.sym} 760 170 0 1 {name=l31 sig_type=std_logic lab=p_hb}
C {lab_pin.sym} 760 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {holdb driver: the sampling switch NMOS gate, about 60 fF} 680 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNHOLDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l33 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {hold rises with ck and falls only after the delayed cclk has fallen} 980 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 200 0 0 {name=MNHOLDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 1 {name=l37 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1320 200 0 0 {name=l38 sig_type=std_logic lab=late}
C {lab_pin.sym} 1360 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {hold rises with ck and falls only after the delayed cclk has fallen} 1280 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=MPHOLDA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 430 0 1 {name=l41 sig_type=std_logic lab=p_hold}
C {lab_pin.sym} 120 400 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 370 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {hold rises with ck and falls only after the delayed cclk has fallen} 80 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=MPHOLDB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 430 0 1 {name=l45 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 420 400 0 0 {name=l46 sig_type=std_logic lab=late}
C {lab_pin.sym} 460 370 0 1 {name=l47 sig_type=std_logic lab=p_hold}
C {lab_pin.sym} 460 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {hold rises with ck and falls only after the delayed cclk has fallen} 380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 400 0 0 {name=MNHD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 370 0 1 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 400 0 0 {name=l50 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 760 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {hold driver: the sampling switch PMOS gate, about 60 fF} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPHD l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1020 400 0 0 {name=l54 sig_type=std_logic lab=holdn}
C {lab_pin.sym} 1060 370 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {hold driver: the sampling switch PMOS gate, about 60 fF} 980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MNCKA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l73 sig_type=std_logic lab=cclkn}
C {lab_pin.sym} 1020 600 0 0 {name=l74 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 630 0 1 {name=l75 sig_type=std_logic lab=n_ck}
C {lab_pin.sym} 1060 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {cclk rises once hold is up, falls with ck} 980 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 600 0 0 {name=MNCKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l77 sig_type=std_logic lab=n_ck}
C {lab_pin.sym} 1320 600 0 0 {name=l78 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1360 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {cclk rises once hold is up, the three driver stages give its lead; falls with ck} 1280 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 800 0 0 {name=MPCKA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 830 0 1 {name=l81 sig_type=std_logic lab=cclkn}
C {lab_pin.sym} 120 800 0 0 {name=l82 sig_type=std_logic lab=ck}
C {lab_pin.sym} 160 770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {cclk rises once hold is up, falls with ck} 80 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MPCKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 830 0 1 {name=l85 sig_type=std_logic lab=cclkn}
C {lab_pin.sym} 420 800 0 0 {name=l86 sig_type=std_logic lab=hold}
C {lab_pin.sym} 460 770 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 800 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {cclk rises once hold is up, falls with ck} 380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 800 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 770 0 1 {name=l89 sig_type=std_logic lab=cclkp}
C {lab_pin.sym} 720 800 0 0 {name=l90 sig_type=std_logic lab=cclkn}
C {lab_pin.sym} 760 830 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 800 0 1 {name=l92 sig_type=std_logic lab=vss}
T {cclk predriver} 680 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l93 sig_type=std_logic lab=cclkp}
C {lab_pin.sym} 1020 800 0 0 {name=l94 sig_type=std_logic lab=cclkn}
C {lab_pin.sym} 1060 770 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {cclk predriver} 980 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 800 0 0 {name=MNCD1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 770 0 1 {name=l97 sig_type=std_logic lab=cclkq}
C {lab_pin.sym} 1320 800 0 0 {name=l98 sig_type=std_logic lab=cclkp}
C {lab_pin.sym} 1360 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 800 0 1 {name=l100 sig_type=std_logic lab=vss}
T {cclk driver stage, taper of three} 1280 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1000 0 0 {name=MPCD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1030 0 1 {name=l101 sig_type=std_logic lab=cclkq}
C {lab_pin.sym} 120 1000 0 0 {name=l102 sig_type=std_logic lab=cclkp}
C {lab_pin.sym} 160 970 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 1000 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {cclk driver stage, taper of three} 80 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 0 {name=MNCD2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l105 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 420 1000 0 0 {name=l106 sig_type=std_logic lab=cclkq}
C {lab_pin.sym} 460 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {cclk driver: 45 comparator clocks and the drawn wire of 15 tiles, about 0.8 pF} 380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1000 0 0 {name=MPCD2 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1030 0 1 {name=l109 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 720 1000 0 0 {name=l110 sig_type=std_logic lab=cclkq}
C {lab_pin.sym} 760 970 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1000 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {cclk driver: 45 comparator clocks and the drawn wire of 15 tiles, about 0.8 pF} 680 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1000 0 0 {name=MNFD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l113 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 1020 1000 0 0 {name=l114 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1060 1030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {cclk sense: short, because the lag of hold comes out of the track phase} 980 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1000 0 0 {name=MPFD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1030 0 1 {name=l117 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 1320 1000 0 0 {name=l118 sig_type=std_logic lab=cclk}
C {lab_pin.sym} 1360 970 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1000 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {cclk sense: short, because the lag of hold comes out of the track phase} 1280 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1200 0 0 {name=MNFD2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1170 0 1 {name=l121 sig_type=std_logic lab=late}
C {lab_pin.sym} 120 1200 0 0 {name=l122 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 160 1230 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 1200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {drives both hold gates, about 30 fF} 80 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=MPFD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1230 0 1 {name=l125 sig_type=std_logic lab=late}
C {lab_pin.sym} 420 1200 0 0 {name=l126 sig_type=std_logic lab=fd1}
C {lab_pin.sym} 460 1170 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {drives both hold gates, about 30 fF} 380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1200 0 0 {name=MNLC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1170 0 1 {name=l129 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 720 1200 0 0 {name=l130 sig_type=std_logic lab=ck}
C {lab_pin.sym} 760 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {logic clock buffer} 680 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MPLC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 1 {name=l133 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 1020 1200 0 0 {name=l134 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1060 1170 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {logic clock buffer} 980 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1200 0 0 {name=MNLC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1170 0 1 {name=l137 sig_type=std_logic lab=lclk}
C {lab_pin.sym} 1320 1200 0 0 {name=l138 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 1360 1230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {logic clock: drives one kit inverter} 1280 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1400 0 0 {name=MPLC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1430 0 1 {name=l141 sig_type=std_logic lab=lclk}
C {lab_pin.sym} 120 1400 0 0 {name=l142 sig_type=std_logic lab=lclkb}
C {lab_pin.sym} 160 1370 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 1400 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {logic clock: drives one kit inverter} 80 1450 0 0 0.2 0.2 {}
