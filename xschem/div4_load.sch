v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stand-in for one input driven by the divider} -240 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=in}
C {opin.sym} -240 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=vss}
T {4 fins: input of a next-stage inverter} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Np model=pmos_lvt nfin=4}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=in}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=out}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {4 fins: input of a next-stage inverter} 740 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 -120 0 0 {name=Nn model=nmos_lvt nfin=4}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=out}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vss}
C {capa.sym} 160 140 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 110 0 0 {name=l9 lab=out}
C {lab_pin.sym} 160 170 0 0 {name=l10 lab=vss}
