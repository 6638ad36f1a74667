v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 40 0 70 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 15 -50 0 0 0.2 0.2 {}
T {@symname} -60 40 0 0 0.15 0.15 {}
T {a} -55 -32 0 0 0.15 0.15 {}
T {b} -55 8 0 0 0.15 0.15 {}
T {y} 60 -12 0 0 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 48 0 0 0.15 0.15 {}
