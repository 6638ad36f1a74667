v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static latch, transparent while g is high} -520 -420 0 0 0.4 0.4 {}
N -520 -300 -360 -300 {lab=vdd}
N -360 -300 -170 -300 {lab=vdd}
N -170 -300 -80 -300 {lab=vdd}
N -80 -300 500 -300 {lab=vdd}
N 500 -300 610 -300 {lab=vdd}
N 610 -300 920 -300 {lab=vdd}
N 920 -300 1030 -300 {lab=vdd}
N -520 300 -360 300 {lab=vss}
N -360 300 -170 300 {lab=vss}
N -170 300 -80 300 {lab=vss}
N -80 300 500 300 {lab=vss}
N 500 300 610 300 {lab=vss}
N 610 300 920 300 {lab=vss}
N 920 300 1030 300 {lab=vss}
N -520 0 -420 0 {lab=d}
N -420 -80 -420 0 {lab=d}
N -420 0 -420 80 {lab=d}
N -420 -80 -390 -80 {lab=d}
N -420 80 -390 80 {lab=d}
N -360 -300 -360 -80 {lab=vdd}
N -360 80 -360 300 {lab=vss}
N -330 -80 -260 -80 {lab=x}
N -330 80 -260 80 {lab=x}
N -260 -80 -260 0 {lab=x}
N -260 0 -260 80 {lab=x}
N -260 0 -80 0 {lab=x}
N -80 0 300 0 {lab=x}
N 300 0 400 0 {lab=x}
N -80 -300 -80 -240 {lab=vdd}
N -80 -180 -80 -150 {lab=k1}
N -80 -150 -80 -120 {lab=k1}
N -80 -150 260 -150 {lab=k1}
N -80 -60 -80 0 {lab=x}
N -80 0 -80 60 {lab=x}
N -80 120 -80 150 {lab=k2}
N -80 150 -80 180 {lab=k2}
N -80 150 260 150 {lab=k2}
N -80 240 -80 300 {lab=vss}
N -80 -210 -170 -210 {lab=vdd}
N -80 -90 -170 -90 {lab=vdd}
N -170 -300 -170 -210 {lab=vdd}
N -170 -210 -170 -90 {lab=vdd}
N -80 90 -170 90 {lab=vss}
N -80 210 -170 210 {lab=vss}
N -170 90 -170 210 {lab=vss}
N -170 210 -170 300 {lab=vss}
N 400 -120 400 0 {lab=x}
N 400 0 400 120 {lab=x}
N 400 -120 460 -120 {lab=x}
N 400 120 460 120 {lab=x}
N 500 -300 500 -150 {lab=vdd}
N 500 150 500 300 {lab=vss}
N 500 -120 610 -120 {lab=vdd}
N 610 -300 610 -120 {lab=vdd}
N 500 120 610 120 {lab=vss}
N 610 120 610 300 {lab=vss}
N 500 -90 500 0 {lab=xb}
N 500 0 500 90 {lab=xb}
N 500 0 700 0 {lab=xb}
N 700 0 820 0 {lab=xb}
N 820 -120 820 0 {lab=xb}
N 820 0 820 120 {lab=xb}
N 820 -120 880 -120 {lab=xb}
N 820 120 880 120 {lab=xb}
N 920 -300 920 -150 {lab=vdd}
N 920 150 920 300 {lab=vss}
N 920 -120 1030 -120 {lab=vdd}
N 1030 -300 1030 -120 {lab=vdd}
N 920 120 1030 120 {lab=vss}
N 1030 120 1030 300 {lab=vss}
N 920 -90 920 0 {lab=q}
N 920 0 920 90 {lab=q}
N 920 0 1100 0 {lab=q}
N 1100 0 1200 0 {lab=q}
C {ipin.sym} -520 0 0 0 {name=p1 lab=d}
C {ipin.sym} -520 -200 0 0 {name=p2 lab=g}
C {ipin.sym} -520 -160 0 0 {name=p3 lab=gb}
C {opin.sym} 1200 0 0 0 {name=p4 lab=q}
C {iopin.sym} -520 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -520 300 0 1 {name=p6 lab=vss}
C {asap7/pfet.sym} -360 -60 1 1 {name=Ntp model=pmos_lvt nfin=2}
C {lab_pin.sym} -360 -40 0 1 {name=l1 lab=gb}
T {2 fins: overdrives the keeper} -350 -170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -360 60 1 0 {name=Ntn model=nmos_lvt nfin=2}
C {lab_pin.sym} -360 40 0 1 {name=l2 lab=g}
T {2 fins: overdrives the keeper} -350 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -260 0 0 1 {name=l3 lab=x}
C {asap7/pfet.sym} -60 -210 2 0 {name=Npk model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} -40 -210 0 1 {name=l4 lab=xb}
T {1 fin: weak keeper} 0 -225 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -60 -90 2 0 {name=Npkg model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} -40 -90 0 1 {name=l5 lab=g}
T {1 fin: keeper off while transparent} 0 -105 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -60 90 0 1 {name=Nnkg model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} -40 90 0 1 {name=l6 lab=gb}
T {1 fin: keeper off while transparent} 0 75 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -60 210 0 1 {name=Nnk model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} -40 210 0 1 {name=l7 lab=xb}
T {1 fin: weak keeper} 0 195 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -150 0 1 {name=l8 lab=k1}
C {lab_pin.sym} -80 150 0 1 {name=l9 lab=k2}
C {asap7/pfet.sym} 480 -120 2 1 {name=Npx model=pmos_lvt nfin=2}
T {2 fins: storage inverter} 630 -135 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 480 120 0 0 {name=Nnx model=nmos_lvt nfin=2}
T {2 fins: storage inverter} 630 105 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=xb}
C {asap7/pfet.sym} 900 -120 2 1 {name=Npq model=pmos_lvt nfin=4}
T {4 fins: drives the 28-fin NAND enable input} 1050 -135 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 120 0 0 {name=Nnq model=nmos_lvt nfin=4}
T {4 fins: drives the 28-fin NAND enable input} 1050 105 0 0 0.2 0.2 {}
C {capa.sym} 300 30 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 300 60 0 0 {name=l11 lab=vss}
C {capa.sym} 700 30 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 700 60 0 0 {name=l12 lab=vss}
C {capa.sym} 260 -120 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 260 -90 0 0 {name=l13 lab=vss}
C {capa.sym} 260 180 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 260 210 0 0 {name=l14 lab=vss}
C {capa.sym} 1100 30 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1100 60 0 0 {name=l15 lab=vss}
