v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=d dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=g dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=gb dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} 5 -70 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.15 0.15 {}
T {d} -45 -26 0 0 0.15 0.15 {}
T {g} -45 -6 0 0 0.15 0.15 {}
T {gb} -45 14 0 0 0.15 0.15 {}
T {q} 45 -6 0 1 0.15 0.15 {}
T {vdd} -8 -36 0 0 0.15 0.15 {}
T {vss} -8 24 0 0 0.15 0.15 {}
