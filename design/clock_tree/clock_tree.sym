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
T {clk} -75 4 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {hold} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {holdb} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {cclk} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {lclk} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {vdd} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
T {vss} 75 104 0 1 0.2 0.2 {}
T {@symname} -60 132 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk dir=in}
B 5 97.5 7.5 102.5 12.5 {name=hold dir=out}
B 5 97.5 27.5 102.5 32.5 {name=holdb dir=out}
B 5 97.5 47.5 102.5 52.5 {name=cclk dir=out}
B 5 97.5 67.5 102.5 72.5 {name=lclk dir=out}
B 5 97.5 87.5 102.5 92.5 {name=vdd dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=vss dir=inout}
