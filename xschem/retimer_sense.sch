v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp sense and release driver} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=t}
C {opin.sym} -400 -140 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Ns1p model=pmos_lvt nfin=3}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=t}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=u}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: balanced trip point, gain keeps steps within 3 %} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Ns1n model=nmos_lvt nfin=3}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=t}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=u}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {3 fins: balanced trip point, gain keeps steps within 3 %} 340 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=Ns2p model=pmos_lvt nfin=2}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=u}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=w}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {2 fins: restores the edge} 740 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Ns2n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=u}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=w}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {2 fins: restores the edge} 1140 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 260 0 0 {name=Ns3p model=pmos_lvt nfin=6}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=w}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=z}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
T {6 fins: fan-out 3} -60 305 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 260 0 0 {name=Ns3n model=nmos_lvt nfin=6}
C {lab_pin.sym} 380 260 0 0 {name=l21 lab=w}
C {lab_pin.sym} 420 230 0 1 {name=l22 lab=z}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=vss}
T {6 fins: fan-out 3} 340 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 260 0 0 {name=Ns4p model=pmos_lvt nfin=20}
C {lab_pin.sym} 780 260 0 0 {name=l25 lab=z}
C {lab_pin.sym} 820 230 0 1 {name=l26 lab=y}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=vdd}
T {20 fins: holds rel against the ring NAND, 58 fins of gate} 740 305 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 260 0 0 {name=Ns4n model=nmos_lvt nfin=20}
C {lab_pin.sym} 1180 260 0 0 {name=l29 lab=z}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=y}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=vss}
T {20 fins: holds rel against the ring NAND, 58 fins of gate} 1140 305 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cw_u value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 490 0 0 {name=l33 lab=u}
C {lab_pin.sym} 0 550 0 0 {name=l34 lab=vss}
C {capa.sym} 400 520 0 0 {name=Cw_w value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 490 0 0 {name=l35 lab=w}
C {lab_pin.sym} 400 550 0 0 {name=l36 lab=vss}
C {capa.sym} 800 520 0 0 {name=Cw_z value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 490 0 0 {name=l37 lab=z}
C {lab_pin.sym} 800 550 0 0 {name=l38 lab=vss}
C {capa.sym} 1200 520 0 0 {name=Cw_y value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l39 lab=y}
C {lab_pin.sym} 1200 550 0 0 {name=l40 lab=vss}
