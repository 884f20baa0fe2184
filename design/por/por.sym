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
L 4 -80 50 80 50 {}
L 4 -80 -10 -80 50 {}
L 4 80 -10 80 50 {}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {por_n} 75 4 0 1 0.2 0.2 {}
T {@symname} -60 52 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=por_n dir=out}
