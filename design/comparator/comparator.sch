v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -200 0 0 0.5 0.5 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 90 0 0 {name=p4 lab=en}
C {opin.sym} -300 120 0 0 {name=p5 lab=q}
C {opin.sym} -300 150 0 0 {name=p6 lab=qb}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 210 0 0 {name=p8 lab=vss}
T {clock gate} 0 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 2 {name=l1 lab=clk}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
T {minimum, drives two latch gates only} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 2 {name=l5 lab=clk}
C {lab_pin.sym} 120 200 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 120 230 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 120 170 0 0 {name=l8 lab=vdd}
T {minimum, toggles every cycle even when gated off} 140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 2 {name=l9 lab=clkb}
C {lab_pin.sym} 120 400 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 120 370 0 0 {name=l11 lab=en}
C {lab_pin.sym} 120 430 0 0 {name=l12 lab=enable_held}
T {minimum pass gate for a logic level} 140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 2 {name=l13 lab=clk}
C {lab_pin.sym} 120 600 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 120 630 0 0 {name=l15 lab=en}
C {lab_pin.sym} 120 570 0 0 {name=l16 lab=enable_held}
T {minimum pass gate for a logic level} 140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 800 0 2 {name=l17 lab=enable_held}
C {lab_pin.sym} 120 800 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 120 770 0 0 {name=l19 lab=enable_heldb}
C {lab_pin.sym} 120 830 0 0 {name=l20 lab=vss}
T {minimum latch inverter} 140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1000 0 2 {name=l21 lab=enable_held}
C {lab_pin.sym} 120 1000 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 120 1030 0 0 {name=l23 lab=enable_heldb}
C {lab_pin.sym} 120 970 0 0 {name=l24 lab=vdd}
T {minimum latch inverter} 140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1200 0 2 {name=l25 lab=enable_heldb}
C {lab_pin.sym} 120 1200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 120 1230 0 0 {name=l27 lab=keep_p}
C {lab_pin.sym} 120 1170 0 0 {name=l28 lab=vdd}
T {narrowest keeper, loses to the pass gate} 140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1400 0 2 {name=l29 lab=clkb}
C {lab_pin.sym} 120 1400 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 120 1430 0 0 {name=l31 lab=enable_held}
C {lab_pin.sym} 120 1370 0 0 {name=l32 lab=keep_p}
T {narrowest keeper, loses to the pass gate} 140 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1600 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1600 0 2 {name=l33 lab=clk}
C {lab_pin.sym} 120 1600 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 120 1570 0 0 {name=l35 lab=enable_held}
C {lab_pin.sym} 120 1630 0 0 {name=l36 lab=keep_n}
T {narrowest keeper, loses to the pass gate} 140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1800 0 2 {name=l37 lab=enable_heldb}
C {lab_pin.sym} 120 1800 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 120 1770 0 0 {name=l39 lab=keep_n}
C {lab_pin.sym} 120 1830 0 0 {name=l40 lab=vss}
T {narrowest keeper, loses to the pass gate} 140 1840 0 0 0.2 0.2 {}
T {enabled clock} 520 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 2 {name=l41 lab=clk}
C {lab_pin.sym} 640 0 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 640 -30 0 0 {name=l43 lab=fireb}
C {lab_pin.sym} 640 30 0 0 {name=l44 lab=stack}
T {clk on top, so a gated-off cell moves no node} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 2 {name=l45 lab=enable_held}
C {lab_pin.sym} 640 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 640 170 0 0 {name=l47 lab=stack}
C {lab_pin.sym} 640 230 0 0 {name=l48 lab=vss}
T {series pair, twice the single width} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 400 0 2 {name=l49 lab=clk}
C {lab_pin.sym} 640 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 640 430 0 0 {name=l51 lab=fireb}
C {lab_pin.sym} 640 370 0 0 {name=l52 lab=vdd}
T {minimum, the buffer follows} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 600 0 2 {name=l53 lab=enable_held}
C {lab_pin.sym} 640 600 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 640 630 0 0 {name=l55 lab=fireb}
C {lab_pin.sym} 640 570 0 0 {name=l56 lab=vdd}
T {minimum, the buffer follows} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 800 0 2 {name=l57 lab=fireb}
C {lab_pin.sym} 640 800 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 640 770 0 0 {name=l59 lab=fire}
C {lab_pin.sym} 640 830 0 0 {name=l60 lab=vss}
T {drives tail and four precharge gates, about 4 fF} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=M16 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1000 0 2 {name=l61 lab=fireb}
C {lab_pin.sym} 640 1000 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 640 1030 0 0 {name=l63 lab=fire}
C {lab_pin.sym} 640 970 0 0 {name=l64 lab=vdd}
T {drives tail and four precharge gates, about 4 fF} 660 1040 0 0 0.2 0.2 {}
T {strongarm} 1040 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 0 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 2 {name=l65 lab=fire}
C {lab_pin.sym} 1160 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1160 -30 0 0 {name=l67 lab=tail}
C {lab_pin.sym} 1160 30 0 0 {name=l68 lab=vss}
T {decision within 1 ns at ss_cold, 10 mV} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 200 0 0 {name=M18 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 2 {name=l69 lab=inp}
C {lab_pin.sym} 1160 200 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1160 170 0 0 {name=l71 lab=xp}
C {lab_pin.sym} 1160 230 0 0 {name=l72 lab=tail}
T {area 0.7 um2, a 1 um2 pair gave no lower offset in seeded runs} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 400 0 0 {name=M19 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 2 {name=l73 lab=inn}
C {lab_pin.sym} 1160 400 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1160 370 0 0 {name=l75 lab=xn}
C {lab_pin.sym} 1160 430 0 0 {name=l76 lab=tail}
T {separate device from M18, own mismatch draw} 1180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 600 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 600 0 2 {name=l77 lab=outn}
C {lab_pin.sym} 1160 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1160 570 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1160 630 0 0 {name=l80 lab=xp}
T {regeneration, small against the pair} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 800 0 2 {name=l81 lab=outp}
C {lab_pin.sym} 1160 800 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1160 770 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 1160 830 0 0 {name=l84 lab=xn}
T {regeneration, small against the pair} 1180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1000 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1000 0 2 {name=l85 lab=outn}
C {lab_pin.sym} 1160 1000 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1160 1030 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1160 970 0 0 {name=l88 lab=vdd}
T {restores the losing side to vdd} 1180 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1200 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1200 0 2 {name=l89 lab=outp}
C {lab_pin.sym} 1160 1200 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1160 1230 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 1160 1170 0 0 {name=l92 lab=vdd}
T {restores the losing side to vdd} 1180 1240 0 0 0.2 0.2 {}
T {reset} 1560 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 2 {name=l93 lab=fire}
C {lab_pin.sym} 1680 0 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1680 30 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 1680 -30 0 0 {name=l96 lab=vdd}
T {resets in the low phase, little load} 1700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 200 0 2 {name=l97 lab=fire}
C {lab_pin.sym} 1680 200 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1680 230 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 1680 170 0 0 {name=l100 lab=vdd}
T {resets in the low phase, little load} 1700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 400 0 2 {name=l101 lab=fire}
C {lab_pin.sym} 1680 400 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1680 430 0 0 {name=l103 lab=xp}
C {lab_pin.sym} 1680 370 0 0 {name=l104 lab=vdd}
T {clears the pair drains, no memory of the last decision} 1700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 600 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 600 0 2 {name=l105 lab=fire}
C {lab_pin.sym} 1680 600 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1680 630 0 0 {name=l107 lab=xn}
C {lab_pin.sym} 1680 570 0 0 {name=l108 lab=vdd}
T {clears the pair drains, no memory of the last decision} 1700 640 0 0 0.2 0.2 {}
T {output buffers} 2080 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 0 0 2 {name=l109 lab=outp}
C {lab_pin.sym} 2200 0 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2200 -30 0 0 {name=l111 lab=decide_p}
C {lab_pin.sym} 2200 30 0 0 {name=l112 lab=vss}
T {minimum, keeps the latch state off the core outputs} 2220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 200 0 0 {name=M29 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 200 0 2 {name=l113 lab=outp}
C {lab_pin.sym} 2200 200 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2200 230 0 0 {name=l115 lab=decide_p}
C {lab_pin.sym} 2200 170 0 0 {name=l116 lab=vdd}
T {minimum, keeps the latch state off the core outputs} 2220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 400 0 2 {name=l117 lab=outn}
C {lab_pin.sym} 2200 400 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2200 370 0 0 {name=l119 lab=decide_n}
C {lab_pin.sym} 2200 430 0 0 {name=l120 lab=vss}
T {matches M28} 2220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 600 0 0 {name=M31 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 600 0 2 {name=l121 lab=outn}
C {lab_pin.sym} 2200 600 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2200 630 0 0 {name=l123 lab=decide_n}
C {lab_pin.sym} 2200 570 0 0 {name=l124 lab=vdd}
T {matches M29} 2220 640 0 0 0.2 0.2 {}
T {sr latch} 2600 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 2 {name=l125 lab=decide_n}
C {lab_pin.sym} 2720 0 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2720 -30 0 0 {name=l127 lab=q}
C {lab_pin.sym} 2720 30 0 0 {name=l128 lab=vss}
T {minimum, load is one inv_1} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 200 0 2 {name=l129 lab=qb}
C {lab_pin.sym} 2720 200 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 2720 170 0 0 {name=l131 lab=q}
C {lab_pin.sym} 2720 230 0 0 {name=l132 lab=vss}
T {minimum, load is one inv_1} 2740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 400 0 2 {name=l133 lab=decide_n}
C {lab_pin.sym} 2720 400 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 2720 430 0 0 {name=l135 lab=nor_q}
C {lab_pin.sym} 2720 370 0 0 {name=l136 lab=vdd}
T {series pair pulls up one inv_1} 2740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 600 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 600 0 2 {name=l137 lab=qb}
C {lab_pin.sym} 2720 600 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 2720 630 0 0 {name=l139 lab=q}
C {lab_pin.sym} 2720 570 0 0 {name=l140 lab=nor_q}
T {series pair pulls up one inv_1} 2740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 800 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 800 0 2 {name=l141 lab=decide_p}
C {lab_pin.sym} 2720 800 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 2720 770 0 0 {name=l143 lab=qb}
C {lab_pin.sym} 2720 830 0 0 {name=l144 lab=vss}
T {matches M32} 2740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1000 0 2 {name=l145 lab=q}
C {lab_pin.sym} 2720 1000 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2720 970 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 2720 1030 0 0 {name=l148 lab=vss}
T {matches M33} 2740 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1200 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1200 0 2 {name=l149 lab=decide_p}
C {lab_pin.sym} 2720 1200 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 2720 1230 0 0 {name=l151 lab=nor_qb}
C {lab_pin.sym} 2720 1170 0 0 {name=l152 lab=vdd}
T {matches M34} 2740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1400 0 2 {name=l153 lab=q}
C {lab_pin.sym} 2720 1400 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 2720 1430 0 0 {name=l155 lab=qb}
C {lab_pin.sym} 2720 1370 0 0 {name=l156 lab=nor_qb}
T {matches M35} 2740 1440 0 0 0.2 0.2 {}
