v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stand-in for the ring stage-1 NAND, other input high} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=a}
C {opin.sym} -400 -140 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Npa model=pmos_slvt nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=y}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: the ring NAND hold device on rel} -60 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=Npb model=pmos_slvt nfin=84}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=y}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {84 fins: drain of the ring NAND pull-up stack} 340 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=Nna model=nmos_slvt nfin=56 se=0}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=y}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {56 fins: the ring NAND rel device, top of the stack} 740 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nnb model=nmos_slvt nfin=56 de=0}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {56 fins: the stack below it} 1140 45 0 0 0.2 0.2 {}
C {capa.sym} 0 260 0 0 {name=Cw_y value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 lab=y}
C {lab_pin.sym} 0 290 0 0 {name=l18 lab=vss}
C {capa.sym} 400 260 0 0 {name=Cw_mid value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 230 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 400 290 0 0 {name=l20 lab=vss}
