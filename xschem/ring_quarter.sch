v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quarter unit: p varactor less an n varactor on one line} -160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=code}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=node}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -200 0 0 {name=Nvp model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=node}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=code}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=code}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {1 fin lvt: adds about one fine unit when the line is high} 60 -160 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nvn model=nmos_rvt nfin=1}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=node}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=code}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=code}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {1 fin rvt: takes back most of it, about 0.27 unit is left at tt} 60 240 0 0 0.15 0.15 {}
