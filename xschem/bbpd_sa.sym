v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=clk dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ref dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=sn dir=out}
B 5 77.5 17.5 82.5 22.5 {name=rn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@name} 5 -80 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.15 0.15 {}
T {clk} -55 -36 0 0 0.15 0.15 {}
T {d} -55 -6 0 0 0.15 0.15 {}
T {ref} -55 24 0 0 0.15 0.15 {}
T {sn} 55 -26 0 1 0.15 0.15 {}
T {rn} 55 14 0 1 0.15 0.15 {}
T {vdd} -8 -46 0 0 0.15 0.15 {}
T {vss} -8 34 0 0 0.15 0.15 {}
