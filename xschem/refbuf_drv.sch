v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output inverter of the reference buffer} -160 -200 0 0 0.3 0.3 {}
T {8 fins: 15 ps edge into the detector and retimer clocks} 60 -120 0 0 0.2 0.2 {}
T {8 fins: equal to the pull-up for a symmetric edge} 60 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -80 0 0 {name=Np model=pmos_lvt nfin=8}
C {asap7/nfet.sym} 0 80 0 0 {name=Nn model=nmos_lvt nfin=8}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 140 0 0 0 {name=p2 lab=out}
C {iopin.sym} -120 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -120 200 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -110 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -20 80 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=out}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
C {capa.sym} 100 60 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 100 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 100 90 0 0 {name=l10 lab=vss}
