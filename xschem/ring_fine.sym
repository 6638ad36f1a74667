v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=code dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=node dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
T {@name} 5 -60 0 0 0.2 0.2 {}
T {@symname} -40 35 0 0 0.15 0.15 {}
T {code} -35 -6 0 0 0.15 0.15 {}
T {node} 35 -6 0 1 0.15 0.15 {}
T {vdd} -8 -26 0 0 0.15 0.15 {}
