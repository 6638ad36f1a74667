v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock inverter of the enable latches} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=in}
C {opin.sym} -400 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Np model=pmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: six latch clock gates, light load on ck} 100 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=Nn model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {3 fins: six latch clock gates, light load on ck} 700 -20 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=l9 lab=out}
C {lab_pin.sym} 0 330 0 0 {name=l10 lab=vss}
