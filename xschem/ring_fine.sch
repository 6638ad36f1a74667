v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine and proportional unit: p varactor on the ring node} -160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=code}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=node}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vdd}
C {asap7/pfet.sym} 0 0 0 0 {name=Nv model=pmos_slvt nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=node}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=code}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=code}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: smallest unit, 0.023 % of frequency at 8 GHz} 60 40 0 0 0.15 0.15 {}
