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
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
L 4 -100 10 -80 10 {}
T {bot} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {t1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {t2} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {t3} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {top} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 92 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=bot dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=t1 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=t2 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=t3 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=top dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
