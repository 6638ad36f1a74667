v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse bank bit of weight 16: one switched slice on each ring node} -160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=code}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=n1}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=n2}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=n3}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=Nip model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=code}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=codeb}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {2 fins: drives the p switch gates, static in use} 60 -560 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nin model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 600 0 0 {name=l5 lab=code}
C {lab_pin.sym} 20 570 0 1 {name=l6 lab=codeb}
C {lab_pin.sym} 20 630 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l8 lab=vss}
T {2 fins: matched to the pull-up} 60 640 0 0 0.15 0.15 {}
C {capa.sym} 300 0 0 0 {name=C1 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=codeb}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=vss}
C {asap7/nfet.sym} 600 -400 0 0 {name=Nsn1 model=nmos_slvt nfin=16}
C {lab_pin.sym} 580 -400 0 0 {name=l11 lab=code}
C {lab_pin.sym} 620 -430 0 1 {name=l12 lab=n1}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 620 -400 0 1 {name=l14 lab=vss}
T {16 fins: transmission gate, full swing onto the capacitors} 660 -360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 400 0 0 {name=Nsp1 model=pmos_slvt nfin=16}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=codeb}
C {lab_pin.sym} 620 370 0 1 {name=l16 lab=n1}
C {lab_pin.sym} 620 430 0 1 {name=l17 lab=x1}
C {lab_pin.sym} 620 400 0 1 {name=l18 lab=vdd}
T {16 fins: transmission gate, full swing onto the capacitors} 660 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 900 -400 0 0 {name=Ncp1 model=pmos_slvt nfin=32}
C {lab_pin.sym} 880 -400 0 0 {name=l19 lab=x1}
C {lab_pin.sym} 920 -430 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l22 lab=vdd}
T {32 fins: loads the low half of the swing} 960 -360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 900 400 0 0 {name=Ncn1 model=nmos_slvt nfin=32}
C {lab_pin.sym} 880 400 0 0 {name=l23 lab=x1}
C {lab_pin.sym} 920 370 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 920 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l26 lab=vss}
T {32 fins: loads the high half of the swing} 960 440 0 0 0.15 0.15 {}
C {capa.sym} 1200 -200 0 0 {name=C2 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 1200 -170 0 0 {name=l28 lab=vss}
C {capa.sym} 1200 200 0 0 {name=C3 value="\{15*cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l29 lab=x1}
C {lab_pin.sym} 1200 230 0 0 {name=l30 lab=vss}
T {15 wire loads: with the slice's own wire the weight stays binary} 1230 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 -400 0 0 {name=Nsn2 model=nmos_slvt nfin=16}
C {lab_pin.sym} 1480 -400 0 0 {name=l31 lab=code}
C {lab_pin.sym} 1520 -430 0 1 {name=l32 lab=n2}
C {lab_pin.sym} 1520 -370 0 1 {name=l33 lab=x2}
C {lab_pin.sym} 1520 -400 0 1 {name=l34 lab=vss}
T {16 fins: transmission gate, full swing onto the capacitors} 1560 -360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 400 0 0 {name=Nsp2 model=pmos_slvt nfin=16}
C {lab_pin.sym} 1480 400 0 0 {name=l35 lab=codeb}
C {lab_pin.sym} 1520 370 0 1 {name=l36 lab=n2}
C {lab_pin.sym} 1520 430 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 1520 400 0 1 {name=l38 lab=vdd}
T {16 fins: transmission gate, full swing onto the capacitors} 1560 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 -400 0 0 {name=Ncp2 model=pmos_slvt nfin=32}
C {lab_pin.sym} 1780 -400 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 1820 -430 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l42 lab=vdd}
T {32 fins: loads the low half of the swing} 1860 -360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 400 0 0 {name=Ncn2 model=nmos_slvt nfin=32}
C {lab_pin.sym} 1780 400 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 1820 370 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1820 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l46 lab=vss}
T {32 fins: loads the high half of the swing} 1860 440 0 0 0.15 0.15 {}
C {capa.sym} 2100 -200 0 0 {name=C4 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 2100 -170 0 0 {name=l48 lab=vss}
C {capa.sym} 2100 200 0 0 {name=C5 value="\{15*cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l49 lab=x2}
C {lab_pin.sym} 2100 230 0 0 {name=l50 lab=vss}
T {15 wire loads: with the slice's own wire the weight stays binary} 2130 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2400 -400 0 0 {name=Nsn3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 2380 -400 0 0 {name=l51 lab=code}
C {lab_pin.sym} 2420 -430 0 1 {name=l52 lab=n3}
C {lab_pin.sym} 2420 -370 0 1 {name=l53 lab=x3}
C {lab_pin.sym} 2420 -400 0 1 {name=l54 lab=vss}
T {16 fins: transmission gate, full swing onto the capacitors} 2460 -360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2400 400 0 0 {name=Nsp3 model=pmos_slvt nfin=16}
C {lab_pin.sym} 2380 400 0 0 {name=l55 lab=codeb}
C {lab_pin.sym} 2420 370 0 1 {name=l56 lab=n3}
C {lab_pin.sym} 2420 430 0 1 {name=l57 lab=x3}
C {lab_pin.sym} 2420 400 0 1 {name=l58 lab=vdd}
T {16 fins: transmission gate, full swing onto the capacitors} 2460 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2700 -400 0 0 {name=Ncp3 model=pmos_slvt nfin=32}
C {lab_pin.sym} 2680 -400 0 0 {name=l59 lab=x3}
C {lab_pin.sym} 2720 -430 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2720 -370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2720 -400 0 1 {name=l62 lab=vdd}
T {32 fins: loads the low half of the swing} 2760 -360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2700 400 0 0 {name=Ncn3 model=nmos_slvt nfin=32}
C {lab_pin.sym} 2680 400 0 0 {name=l63 lab=x3}
C {lab_pin.sym} 2720 370 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2720 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2720 400 0 1 {name=l66 lab=vss}
T {32 fins: loads the high half of the swing} 2760 440 0 0 0.15 0.15 {}
C {capa.sym} 3000 -200 0 0 {name=C6 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 3000 -230 0 0 {name=l67 lab=x3}
C {lab_pin.sym} 3000 -170 0 0 {name=l68 lab=vss}
C {capa.sym} 3000 200 0 0 {name=C7 value="\{15*cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l69 lab=x3}
C {lab_pin.sym} 3000 230 0 0 {name=l70 lab=vss}
T {15 wire loads: with the slice's own wire the weight stays binary} 3030 240 0 0 0.15 0.15 {}
