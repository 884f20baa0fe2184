v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 250 80 250 {}
L 4 -80 -10 -80 250 {}
L 4 80 -10 80 250 {}
L 4 -100 10 -80 10 {}
T {t1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {t2} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {t3} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {t4} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {q0} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {q1} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {q2} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {q3} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
T {qb0} -75 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
T {qb1} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
T {qb2} -75 204 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
T {qb3} -75 224 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {s} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {dac} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {sb} 75 84 0 1 0.2 0.2 {}
T {@symname} -60 252 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=t1 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=t2 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=t3 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=t4 dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=q0 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=q1 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=q2 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=q3 dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=qb0 dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=qb1 dir=in}
B 5 -102.5 207.5 -97.5 212.5 {name=qb2 dir=in}
B 5 -102.5 227.5 -97.5 232.5 {name=qb3 dir=in}
B 5 97.5 7.5 102.5 12.5 {name=s dir=in}
B 5 97.5 87.5 102.5 92.5 {name=sb dir=in}
B 5 97.5 27.5 102.5 32.5 {name=dac dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
