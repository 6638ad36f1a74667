v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d input buffer of the detector} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -200 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
T {3 fins: sets the d threshold near vdd/2} 60 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nna model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {3 fins: equal to Nna, 6 fins of load on d} 620 -70 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 0 0 0 {name=Npa model=pmos_lvt nfin=3}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
T {4 fins: sharp edge into the 6-fin Nin} 1180 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 0 0 0 {name=Nnb model=nmos_lvt nfin=4}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {4 fins: equal to Nnb} 60 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 220 0 0 {name=Npb model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=out}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vdd}
C {capa.sym} 0 500 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 0 530 0 0 {name=l18 lab=vss}
C {capa.sym} 120 500 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 470 0 0 {name=l19 lab=out}
C {lab_pin.sym} 120 530 0 0 {name=l20 lab=vss}
