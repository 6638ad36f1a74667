v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock NAND of the gate, a is the clock} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=b}
C {opin.sym} -400 -160 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Npa model=pmos_lvt nfin=17}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {17 fins: clock path, rise matched to the stacked fall} 100 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=Npb model=pmos_lvt nfin=4}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=y}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {4 fins: holds y high while disabled, off while enabled} 700 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nna model=nmos_lvt nfin=24 se=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=m}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {24 fins: clock path, on top for the faster edge} 1300 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=Nnb model=nmos_lvt nfin=24 de=0}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=m}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {24 fins: clock path, in series with the clock device} 100 220 0 0 0.2 0.2 {}
C {capa.sym} 0 540 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 510 0 0 {name=l17 lab=y}
C {lab_pin.sym} 0 570 0 0 {name=l18 lab=vss}
C {capa.sym} 160 540 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 510 0 0 {name=l19 lab=m}
C {lab_pin.sym} 160 570 0 0 {name=l20 lab=vss}
