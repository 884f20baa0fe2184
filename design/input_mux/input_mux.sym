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
L 4 -80 130 80 130 {}
L 4 -80 -10 -80 130 {}
L 4 80 -10 80 130 {}
L 4 -100 10 -80 10 {}
T {vin} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {dac} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {cal} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {hold} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {holdb} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {cclk} -75 104 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {bus} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {vdd} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {vss} 75 44 0 1 0.2 0.2 {}
T {@symname} -60 132 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vin dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=dac dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=cal dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=hold dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=holdb dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=cclk dir=in}
B 5 97.5 7.5 102.5 12.5 {name=bus dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
