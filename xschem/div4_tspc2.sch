v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {second TSPC divide-by-2 stage, every node preset while held} -240 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=ck}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=rel}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=hold}
C {ipin.sym} -240 -40 0 0 {name=p4 lab=preset}
C {ipin.sym} -240 0 0 0 {name=p5 lab=preset_n}
C {ipin.sym} -240 40 0 0 {name=p6 lab=clock_high}
C {opin.sym} -240 80 0 0 {name=p7 lab=q}
C {iopin.sym} -240 120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -240 160 0 0 {name=p9 lab=vss}
T {1 fin: this stage runs at half the ck rate} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Np1 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=q}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=stack1}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {1 fin: same as Np1 in the series pair} 740 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 -120 0 0 {name=Np2 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=node1}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vdd}
T {1 fin: clears node1 within a ck period after q rises} 1260 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 -120 0 0 {name=Nn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=q}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 lab=node1}
C {lab_pin.sym} 1220 -90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=vss}
T {1 fin: precharge has a whole ck period} 1780 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 -120 0 0 {name=Np3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 -120 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1740 -150 0 1 {name=l14 lab=node2}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1740 -120 0 1 {name=l16 lab=vdd}
T {2 fins: discharges node2, part of the divider's tcq} 220 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 80 0 0 {name=Nn2 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 140 80 0 0 {name=l17 lab=node1}
C {lab_pin.sym} 180 50 0 1 {name=l18 lab=node2}
C {lab_pin.sym} 180 110 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 180 80 0 1 {name=l20 lab=vss}
T {2 fins: clock foot of Nn2, same size} 740 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 80 0 0 {name=Nn3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 700 50 0 1 {name=l22 lab=stack2}
C {lab_pin.sym} 700 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vss}
T {2 fins: drives q into the output gate, mask and own input} 1260 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 80 0 0 {name=Np4 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1180 80 0 0 {name=l25 lab=node2}
C {lab_pin.sym} 1220 50 0 1 {name=l26 lab=q}
C {lab_pin.sym} 1220 110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 80 0 1 {name=l28 lab=vdd}
T {2 fins: series pair with Nn5, falls as fast as Np4 rises} 1780 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 80 0 0 {name=Nn4 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 1700 80 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 1740 50 0 1 {name=l30 lab=q}
C {lab_pin.sym} 1740 110 0 1 {name=l31 lab=stack3}
C {lab_pin.sym} 1740 80 0 1 {name=l32 lab=vss}
T {2 fins: same as Nn4 in the series pair} 220 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 280 0 0 {name=Nn5 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 140 280 0 0 {name=l33 lab=node2}
C {lab_pin.sym} 180 250 0 1 {name=l34 lab=stack3}
C {lab_pin.sym} 180 310 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 180 280 0 1 {name=l36 lab=vss}
T {1 fin: static preset, only leakage to beat} 740 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 280 0 0 {name=Np5 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 660 280 0 0 {name=l37 lab=preset_n}
C {lab_pin.sym} 700 250 0 1 {name=l38 lab=stack4}
C {lab_pin.sym} 700 310 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 700 280 0 1 {name=l40 lab=vdd}
T {1 fin: off while running, least load on q} 1260 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 280 0 0 {name=Np6 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1180 280 0 0 {name=l41 lab=rel}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=q}
C {lab_pin.sym} 1220 310 0 1 {name=l43 lab=stack4}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=vdd}
T {1 fin: off while running, least load on q} 1780 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 280 0 0 {name=Nn6 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 280 0 0 {name=l45 lab=hold}
C {lab_pin.sym} 1740 250 0 1 {name=l46 lab=q}
C {lab_pin.sym} 1740 310 0 1 {name=l47 lab=stack5}
C {lab_pin.sym} 1740 280 0 1 {name=l48 lab=vss}
T {1 fin: static preset, only leakage to beat} 220 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 480 0 0 {name=Nn7 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 140 480 0 0 {name=l49 lab=preset_n}
C {lab_pin.sym} 180 450 0 1 {name=l50 lab=stack5}
C {lab_pin.sym} 180 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 180 480 0 1 {name=l52 lab=vss}
T {1 fin: holds node2 high for a low preset, static} 740 516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 480 0 0 {name=Np7 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 660 480 0 0 {name=l53 lab=preset}
C {lab_pin.sym} 700 450 0 1 {name=l54 lab=stack6}
C {lab_pin.sym} 700 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 700 480 0 1 {name=l56 lab=vdd}
T {1 fin: off while running, least load on node2} 1260 516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 480 0 0 {name=Np8 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1180 480 0 0 {name=l57 lab=rel}
C {lab_pin.sym} 1220 450 0 1 {name=l58 lab=node2}
C {lab_pin.sym} 1220 510 0 1 {name=l59 lab=stack6}
C {lab_pin.sym} 1220 480 0 1 {name=l60 lab=vdd}
T {1 fin: off while running, least load on node2} 1780 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 480 0 0 {name=Nn8 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 480 0 0 {name=l61 lab=hold}
C {lab_pin.sym} 1740 450 0 1 {name=l62 lab=node2}
C {lab_pin.sym} 1740 510 0 1 {name=l63 lab=stack7}
C {lab_pin.sym} 1740 480 0 1 {name=l64 lab=vss}
T {1 fin: holds node2 low for a high preset, static} 220 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 680 0 0 {name=Nn9 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 140 680 0 0 {name=l65 lab=preset}
C {lab_pin.sym} 180 650 0 1 {name=l66 lab=stack7}
C {lab_pin.sym} 180 710 0 1 {name=l67 lab=stack8}
C {lab_pin.sym} 180 680 0 1 {name=l68 lab=vss}
T {1 fin: only while ck is held high, else Np3 fights} 740 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 680 0 0 {name=Nn10 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 660 680 0 0 {name=l69 lab=clock_high}
C {lab_pin.sym} 700 650 0 1 {name=l70 lab=stack8}
C {lab_pin.sym} 700 710 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 700 680 0 1 {name=l72 lab=vss}
T {1 fin: off while running, least load on node1} 1260 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 680 0 0 {name=Nn11 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1180 680 0 0 {name=l73 lab=hold}
C {lab_pin.sym} 1220 650 0 1 {name=l74 lab=node1}
C {lab_pin.sym} 1220 710 0 1 {name=l75 lab=stack9}
C {lab_pin.sym} 1220 680 0 1 {name=l76 lab=vss}
T {1 fin: holds node1 low for a low preset, static} 1780 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 680 0 0 {name=Nn12 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 1700 680 0 0 {name=l77 lab=preset_n}
C {lab_pin.sym} 1740 650 0 1 {name=l78 lab=stack9}
C {lab_pin.sym} 1740 710 0 1 {name=l79 lab=stack10}
C {lab_pin.sym} 1740 680 0 1 {name=l80 lab=vss}
T {1 fin: only while ck is held high, else Np1 and Np2 fight} 220 916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 880 0 0 {name=Nn13 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 140 880 0 0 {name=l81 lab=clock_high}
C {lab_pin.sym} 180 850 0 1 {name=l82 lab=stack10}
C {lab_pin.sym} 180 910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 180 880 0 1 {name=l84 lab=vss}
C {capa.sym} 160 1140 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 1110 0 0 {name=l85 lab=q}
C {lab_pin.sym} 160 1170 0 0 {name=l86 lab=vss}
C {capa.sym} 280 1140 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 1110 0 0 {name=l87 lab=node1}
C {lab_pin.sym} 280 1170 0 0 {name=l88 lab=vss}
C {capa.sym} 400 1140 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1110 0 0 {name=l89 lab=node2}
C {lab_pin.sym} 400 1170 0 0 {name=l90 lab=vss}
C {capa.sym} 520 1140 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 1110 0 0 {name=l91 lab=stack1}
C {lab_pin.sym} 520 1170 0 0 {name=l92 lab=vss}
C {capa.sym} 640 1140 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 1110 0 0 {name=l93 lab=stack2}
C {lab_pin.sym} 640 1170 0 0 {name=l94 lab=vss}
C {capa.sym} 760 1140 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 1110 0 0 {name=l95 lab=stack3}
C {lab_pin.sym} 760 1170 0 0 {name=l96 lab=vss}
C {capa.sym} 880 1140 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 1110 0 0 {name=l97 lab=stack4}
C {lab_pin.sym} 880 1170 0 0 {name=l98 lab=vss}
C {capa.sym} 1000 1140 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 1110 0 0 {name=l99 lab=stack5}
C {lab_pin.sym} 1000 1170 0 0 {name=l100 lab=vss}
C {capa.sym} 1120 1140 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 1110 0 0 {name=l101 lab=stack6}
C {lab_pin.sym} 1120 1170 0 0 {name=l102 lab=vss}
C {capa.sym} 1240 1140 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 1110 0 0 {name=l103 lab=stack7}
C {lab_pin.sym} 1240 1170 0 0 {name=l104 lab=vss}
C {capa.sym} 1360 1140 0 0 {name=Cw11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 1110 0 0 {name=l105 lab=stack8}
C {lab_pin.sym} 1360 1170 0 0 {name=l106 lab=vss}
C {capa.sym} 1480 1140 0 0 {name=Cw12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1480 1110 0 0 {name=l107 lab=stack9}
C {lab_pin.sym} 1480 1170 0 0 {name=l108 lab=vss}
C {capa.sym} 1600 1140 0 0 {name=Cw13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1600 1110 0 0 {name=l109 lab=stack10}
C {lab_pin.sym} 1600 1170 0 0 {name=l110 lab=vss}
