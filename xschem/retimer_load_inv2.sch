v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stand-in for a divider rel input} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=a}
C {opin.sym} -400 -140 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Nip model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: divider rel input} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Nin model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {2 fins: divider rel input} 340 45 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw_y value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
