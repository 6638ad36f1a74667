v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half-supply threshold of the detector} -400 -260 0 0 0.3 0.3 {}
C {opin.sym} -200 -200 0 0 {name=p1 lab=ref}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
T {2 fins: equal to Nbot, so ref sits at vdd/2} 60 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntop model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 fins: 7.5 mV mismatch on ref, 8 uW at tt} 620 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 0 0 0 {name=Nbot model=nmos_lvt nfin=2}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=ref}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {32 fins: 1.2 mV rms noise on ref, absorbs kickback} 1180 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 0 0 0 {name=Ncap model=nmos_lvt nfin=32}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
C {capa.sym} 0 280 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 250 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 0 310 0 0 {name=l14 lab=vss}
