v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=bot}
C {iopin.sym} -200 20 0 0 {name=p2 lab=t1}
C {iopin.sym} -200 40 0 0 {name=p3 lab=t2}
C {iopin.sym} -200 60 0 0 {name=p4 lab=t3}
C {iopin.sym} -200 80 0 0 {name=p5 lab=top}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R1 w=10u l=0.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 140 30 0 0 {name=l2 sig_type=std_logic lab=bot}
T {unit: 31 ohm, so 80 units draw 200 uA from 0.5 V; wide for matching} 80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 0 0 0 {name=R2 w=10u l=0.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -30 0 0 {name=l3 sig_type=std_logic lab=t2}
C {lab_pin.sym} 440 30 0 0 {name=l4 sig_type=std_logic lab=t1}
T {unit: 31 ohm, so 80 units draw 200 uA from 0.5 V; wide for matching} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 0 0 0 {name=R3 w=10u l=0.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l5 sig_type=std_logic lab=t3}
C {lab_pin.sym} 740 30 0 0 {name=l6 sig_type=std_logic lab=t2}
T {unit: 31 ohm, so 80 units draw 200 uA from 0.5 V; wide for matching} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R4 w=10u l=0.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 30 0 0 {name=l8 sig_type=std_logic lab=t3}
T {unit: 31 ohm, so 80 units draw 200 uA from 0.5 V; wide for matching} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 0 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 1340 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {2 pF holds the nominal tap under the kick of its three comparators} 1280 50 0 0 0.2 0.2 {}
