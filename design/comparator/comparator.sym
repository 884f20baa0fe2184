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
B 5 -102.5 7.5 -97.5 12.5 {name=inp dir=in}
L 4 -100 10 -80 10 {}
T {@@inp} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inn dir=in}
L 4 -100 30 -80 30 {}
T {@@inn} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clk dir=in}
L 4 -100 50 -80 50 {}
T {@@clk} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=en dir=in}
L 4 -100 70 -80 70 {}
T {@@en} -75 64 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=q dir=out}
L 4 80 10 100 10 {}
T {@@q} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=qb dir=out}
L 4 80 30 100 30 {}
T {@@qb} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
L 4 80 50 100 50 {}
T {@@vdd} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
L 4 80 70 100 70 {}
T {@@vss} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 30 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -25 0 1 0.2 0.2 {}
