v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname mult=@mult"
template="name=x1 mult=1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
L 4 -100 10 -80 10 {}
T {in} -75 4 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
T {line} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {lineb} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} -60 92 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {mult=@mult} -60 110 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=in dir=in}
B 5 97.5 7.5 102.5 12.5 {name=line dir=out}
B 5 97.5 27.5 102.5 32.5 {name=lineb dir=out}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
