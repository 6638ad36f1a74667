v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine and proportional unit: p varactor on the ring node} -240 -220 0 0 0.3 0.3 {}
N -240 -100 20 -100 {lab=code}
N 20 -100 20 -30 {lab=code}
N 20 -100 120 -100 {lab=code}
N 120 -100 120 100 {lab=code}
N 120 100 20 100 {lab=code}
N 20 100 20 30 {lab=code}
N -240 0 -20 0 {lab=node}
N 20 0 320 0 {lab=vdd}
C {ipin.sym} -240 -100 0 0 {name=p1 lab=code}
C {iopin.sym} -240 0 0 1 {name=p2 lab=node}
C {iopin.sym} 320 0 0 0 {name=p3 lab=vdd}
C {asap7/pfet.sym} 0 0 0 0 {name=Nv model=pmos_slvt nfin=1}
T {1 fin: smallest unit, 0.023 % of frequency at 8 GHz} -100 130 0 0 0.2 0.2 {}
