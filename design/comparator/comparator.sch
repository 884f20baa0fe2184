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
T {tail and gate} 0 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 2 {name=l1 lab=clk}
C {lab_pin.sym} 120 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vss}
T {narrow, so the pair gives more gain ahead of the latch} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 2 {name=l5 lab=en}
C {lab_pin.sym} 120 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 120 170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 120 230 0 0 {name=l8 lab=mid}
T {the clock gate, en changes only while clk is low} 140 240 0 0 0.2 0.2 {}
T {strongarm} 520 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M3 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 2 {name=l9 lab=inp}
C {lab_pin.sym} 640 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 640 -30 0 0 {name=l11 lab=xp}
C {lab_pin.sym} 640 30 0 0 {name=l12 lab=tail}
T {area 0.7 um2, as large as the kick on the held bus allows} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 200 0 0 {name=M4 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 200 0 2 {name=l13 lab=inn}
C {lab_pin.sym} 640 200 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 170 0 0 {name=l15 lab=xn}
C {lab_pin.sym} 640 230 0 0 {name=l16 lab=tail}
T {separate device from M3, own mismatch draw} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 400 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 400 0 2 {name=l17 lab=outn}
C {lab_pin.sym} 640 400 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 640 370 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 640 430 0 0 {name=l20 lab=xp}
T {shorter than the pair, so the drawn outputs regenerate in time at ss_cold} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 600 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 600 0 2 {name=l21 lab=outp}
C {lab_pin.sym} 640 600 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 640 570 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 640 630 0 0 {name=l24 lab=xn}
T {matches M5} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 800 0 0 {name=M7 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 800 0 2 {name=l25 lab=outn}
C {lab_pin.sym} 640 800 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 640 770 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 640 830 0 0 {name=l28 lab=outp}
T {restores the losing side to vdd, short for the same reason} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=M8 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1000 0 2 {name=l29 lab=outp}
C {lab_pin.sym} 640 1000 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 640 970 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 640 1030 0 0 {name=l32 lab=outn}
T {matches M7} 660 1040 0 0 0.2 0.2 {}
T {reset} 1040 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 2 {name=l33 lab=clk}
C {lab_pin.sym} 1160 0 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1160 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1160 30 0 0 {name=l36 lab=outp}
T {resets in the low phase, little load on clk} 1180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 2 {name=l37 lab=clk}
C {lab_pin.sym} 1160 200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1160 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 230 0 0 {name=l40 lab=outn}
T {resets in the low phase, little load on clk} 1180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 2 {name=l41 lab=clk}
C {lab_pin.sym} 1160 400 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1160 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 430 0 0 {name=l44 lab=xp}
T {clears the pair drains, no memory of the last decision} 1180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 600 0 2 {name=l45 lab=clk}
C {lab_pin.sym} 1160 600 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1160 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1160 630 0 0 {name=l48 lab=xn}
T {clears the pair drains, no memory of the last decision} 1180 640 0 0 0.2 0.2 {}
T {output buffers} 1560 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 0 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 2 {name=l49 lab=outp}
C {lab_pin.sym} 1680 0 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1680 -30 0 0 {name=l51 lab=decide_p}
C {lab_pin.sym} 1680 30 0 0 {name=l52 lab=vss}
T {narrow, so decide_p rises as soon as M14 turns on, little crowbar in the dip of outp} 1700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=M14 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 200 0 2 {name=l53 lab=outp}
C {lab_pin.sym} 1680 200 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1680 170 0 0 {name=l55 lab=en}
C {lab_pin.sym} 1680 230 0 0 {name=l56 lab=decide_p}
T {wide, trips early in the slow fall of outp; fed from en, so decide_p stays low while gated off} 1700 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 400 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 400 0 2 {name=l57 lab=outn}
C {lab_pin.sym} 1680 400 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1680 370 0 0 {name=l59 lab=decide_n}
C {lab_pin.sym} 1680 430 0 0 {name=l60 lab=vss}
T {matches M13} 1700 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 600 0 0 {name=M16 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 600 0 2 {name=l61 lab=outn}
C {lab_pin.sym} 1680 600 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1680 570 0 0 {name=l63 lab=en}
C {lab_pin.sym} 1680 630 0 0 {name=l64 lab=decide_n}
T {matches M14} 1700 640 0 0 0.2 0.2 {}
T {output latch} 2080 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 0 0 2 {name=l65 lab=decide_p}
C {lab_pin.sym} 2200 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2200 -30 0 0 {name=l67 lab=qb}
C {lab_pin.sym} 2200 30 0 0 {name=l68 lab=vss}
T {clears qb against the keeper M21, off the path of q since M30 drives q} 2220 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 200 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 200 0 2 {name=l69 lab=decide_n}
C {lab_pin.sym} 2200 200 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2200 170 0 0 {name=l71 lab=q}
C {lab_pin.sym} 2200 230 0 0 {name=l72 lab=vss}
T {clears q and its line, beats the keeper M19} 2220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 400 0 0 {name=M19 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 400 0 2 {name=l73 lab=qb}
C {lab_pin.sym} 2200 400 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2200 370 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2200 430 0 0 {name=l76 lab=q}
T {keeper, weak against M18 and M25, M30 raises q} 2220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 600 0 0 {name=M20 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 600 0 2 {name=l77 lab=qb}
C {lab_pin.sym} 2200 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2200 570 0 0 {name=l79 lab=q}
C {lab_pin.sym} 2200 630 0 0 {name=l80 lab=vss}
T {keeper, narrow and long, holds q low while gated off} 2220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 800 0 0 {name=M21 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 800 0 2 {name=l81 lab=q}
C {lab_pin.sym} 2200 800 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 2200 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2200 830 0 0 {name=l84 lab=qb}
T {keeper, weak against M17, M31 raises qb} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1000 0 0 {name=M22 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1000 0 2 {name=l85 lab=q}
C {lab_pin.sym} 2200 1000 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2200 970 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 2200 1030 0 0 {name=l88 lab=vss}
T {keeper, matches M20} 2220 1040 0 0 0.2 0.2 {}
T {gated-off clear} 2600 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 2 {name=l89 lab=en}
C {lab_pin.sym} 2720 0 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2720 -30 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 2720 30 0 0 {name=l92 lab=clear}
T {small, passes clk while gated off, so q is cleared only in the high phase} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 200 0 2 {name=l93 lab=en}
C {lab_pin.sym} 2720 200 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2720 170 0 0 {name=l95 lab=clear}
C {lab_pin.sym} 2720 230 0 0 {name=l96 lab=vss}
T {minimum, holds clear low while enabled} 2740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 400 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 400 0 2 {name=l97 lab=clear}
C {lab_pin.sym} 2720 400 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 2720 370 0 0 {name=l99 lab=q}
C {lab_pin.sym} 2720 430 0 0 {name=l100 lab=vss}
T {clears q and its line early in the high phase, beats the keeper M19} 2740 440 0 0 0.2 0.2 {}
T {output drivers} 3120 -120 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 0 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 0 0 2 {name=l101 lab=decide_p}
C {lab_pin.sym} 3240 0 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 3240 -30 0 0 {name=l103 lab=decide_pb}
C {lab_pin.sym} 3240 30 0 0 {name=l104 lab=vss}
T {pulls the gate of M30 down as soon as decide_p rises} 3260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 200 0 0 {name=M27 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 200 0 2 {name=l105 lab=decide_p}
C {lab_pin.sym} 3240 200 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 3240 170 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3240 230 0 0 {name=l108 lab=decide_pb}
T {small, turns M30 off again in the low phase} 3260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 400 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 400 0 2 {name=l109 lab=decide_n}
C {lab_pin.sym} 3240 400 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 3240 370 0 0 {name=l111 lab=decide_nb}
C {lab_pin.sym} 3240 430 0 0 {name=l112 lab=vss}
T {narrower than M26, as M31 drives no line} 3260 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 600 0 0 {name=M29 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 600 0 2 {name=l113 lab=decide_n}
C {lab_pin.sym} 3240 600 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 3240 570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 3240 630 0 0 {name=l116 lab=decide_nb}
T {matches M27} 3260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 800 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 800 0 2 {name=l117 lab=decide_pb}
C {lab_pin.sym} 3240 800 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 3240 770 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 3240 830 0 0 {name=l120 lab=q}
T {raises q and its line at once, fights only the keeper M20} 3260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 1000 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3200 1000 0 2 {name=l121 lab=decide_nb}
C {lab_pin.sym} 3240 1000 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 3240 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3240 1030 0 0 {name=l124 lab=qb}
T {raises qb, narrower than M30 since qb drives no line} 3260 1040 0 0 0.2 0.2 {}
