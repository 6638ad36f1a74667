v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold lines and start-code inverter of the 6/7/8 counter} -240 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=rel}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=start2}
C {opin.sym} -240 -80 0 0 {name=p3 lab=hold}
C {opin.sym} -240 -40 0 0 {name=p4 lab=hold_n}
C {opin.sym} -240 0 0 0 {name=p5 lab=start2_n}
C {iopin.sym} -240 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -240 80 0 0 {name=p7 lab=vss}
T {1 fin: static in standby, three preset gates} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Np1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=rel}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=hold}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {1 fin: static in standby, three preset gates} 740 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 -120 0 0 {name=Nn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=rel}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=hold}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vss}
T {1 fin: hold_n rises after hold falls} 1260 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 -120 0 0 {name=Np2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 lab=hold_n}
C {lab_pin.sym} 1220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=vdd}
T {1 fin: hold_n rises after hold falls} 1780 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 -120 0 0 {name=Nn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 -120 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 1740 -150 0 1 {name=l14 lab=hold_n}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1740 -120 0 1 {name=l16 lab=vss}
T {1 fin: static code} 220 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 80 0 0 {name=Np3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 80 0 0 {name=l17 lab=start2}
C {lab_pin.sym} 180 50 0 1 {name=l18 lab=start2_n}
C {lab_pin.sym} 180 110 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 180 80 0 1 {name=l20 lab=vdd}
T {1 fin: static code} 740 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 80 0 0 {name=Nn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=start2}
C {lab_pin.sym} 700 50 0 1 {name=l22 lab=start2_n}
C {lab_pin.sym} 700 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vss}
C {capa.sym} 160 340 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 310 0 0 {name=l25 lab=hold}
C {lab_pin.sym} 160 370 0 0 {name=l26 lab=vss}
C {capa.sym} 280 340 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 310 0 0 {name=l27 lab=hold_n}
C {lab_pin.sym} 280 370 0 0 {name=l28 lab=vss}
C {capa.sym} 400 340 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 310 0 0 {name=l29 lab=start2_n}
C {lab_pin.sym} 400 370 0 0 {name=l30 lab=vss}
