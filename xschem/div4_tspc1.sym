v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=ck dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rel dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=hold dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=preset_n dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} 5 -90 0 0 0.2 0.2 {}
T {@symname} -60 65 0 0 0.15 0.15 {}
T {ck} -55 -36 0 0 0.15 0.15 {}
T {rel} -55 -16 0 0 0.15 0.15 {}
T {hold} -55 4 0 0 0.15 0.15 {}
T {preset_n} -55 24 0 0 0.15 0.15 {}
T {q} 55 -6 0 1 0.15 0.15 {}
T {vdd} -8 -56 0 0 0.15 0.15 {}
T {vss} -8 44 0 0 0.15 0.15 {}
