v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static latch, transparent while g is high} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 -240 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -200 0 0 {name=p2 lab=g}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=gb}
C {opin.sym} -400 -120 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2 fins: overdrives the keeper} 100 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=Ntp model=pmos_lvt nfin=2}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=d}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {2 fins: overdrives the keeper} 700 -20 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 0 0 0 {name=Npx model=pmos_lvt nfin=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {2 fins: storage inverter} 1300 -20 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 240 0 0 {name=Nnx model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l13 lab=xb}
C {lab_pin.sym} -20 240 0 0 {name=l14 lab=x}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {2 fins: storage inverter} 100 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 240 0 0 {name=Npk model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 620 210 0 1 {name=l17 lab=k1}
C {lab_pin.sym} 580 240 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 620 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 240 0 1 {name=l20 lab=vdd}
T {1 fin: weak keeper} 700 220 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 240 0 0 {name=Npkg model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1220 210 0 1 {name=l21 lab=x}
C {lab_pin.sym} 1180 240 0 0 {name=l22 lab=g}
C {lab_pin.sym} 1220 270 0 1 {name=l23 lab=k1}
C {lab_pin.sym} 1220 240 0 1 {name=l24 lab=vdd}
T {1 fin: keeper off while transparent} 1300 220 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 480 0 0 {name=Nnkg model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 20 450 0 1 {name=l25 lab=x}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=gb}
C {lab_pin.sym} 20 510 0 1 {name=l27 lab=k2}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=vss}
T {1 fin: keeper off while transparent} 100 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 480 0 0 {name=Nnk model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 620 450 0 1 {name=l29 lab=k2}
C {lab_pin.sym} 580 480 0 0 {name=l30 lab=xb}
C {lab_pin.sym} 620 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 480 0 1 {name=l32 lab=vss}
T {1 fin: weak keeper} 700 460 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1200 480 0 0 {name=Npq model=pmos_lvt nfin=4}
C {lab_pin.sym} 1220 450 0 1 {name=l33 lab=q}
C {lab_pin.sym} 1180 480 0 0 {name=l34 lab=xb}
C {lab_pin.sym} 1220 510 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 480 0 1 {name=l36 lab=vdd}
T {4 fins: drives the 28-fin NAND enable input} 1300 460 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 720 0 0 {name=Nnq model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=q}
C {lab_pin.sym} -20 720 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 20 750 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 720 0 1 {name=l40 lab=vss}
T {4 fins: drives the 28-fin NAND enable input} 100 700 0 0 0.2 0.2 {}
C {capa.sym} 0 1020 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 990 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 1050 0 0 {name=l42 lab=vss}
C {capa.sym} 160 1020 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 990 0 0 {name=l43 lab=xb}
C {lab_pin.sym} 160 1050 0 0 {name=l44 lab=vss}
C {capa.sym} 320 1020 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 320 990 0 0 {name=l45 lab=k1}
C {lab_pin.sym} 320 1050 0 0 {name=l46 lab=vss}
C {capa.sym} 480 1020 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 990 0 0 {name=l47 lab=k2}
C {lab_pin.sym} 480 1050 0 0 {name=l48 lab=vss}
C {capa.sym} 640 1020 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 990 0 0 {name=l49 lab=q}
C {lab_pin.sym} 640 1050 0 0 {name=l50 lab=vss}
