v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static edge-triggered D flip-flop, set and clear on the output latch, master clear} -200 -700 0 0 0.3 0.3 {}
T {setb and clrb act on the output latch only and take effect while ck is low} -200 -640 0 0 0.2 0.2 {}
T {mclrb also clears the master, so a clear holds while ck runs} -200 -610 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=ck}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=d}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=setb}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=clrb}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=mclrb}
C {opin.sym} -200 -80 0 0 {name=p6 lab=q}
C {opin.sym} -200 -40 0 0 {name=p7 lab=qb}
C {iopin.sym} -200 0 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p9 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Ng1p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=n4}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=n1}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {1 fin: settles while ck is low, off the clock-to-q path} 290 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -260 0 0 {name=Ng1p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -260 0 0 {name=l5 lab=n2}
C {lab_pin.sym} 220 -290 0 1 {name=l6 lab=n1}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l8 lab=vdd}
T {1 fin: settles while ck is low, off the clock-to-q path} 290 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Ng1n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 180 120 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 220 90 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 220 150 0 1 {name=l11 lab=g1_s1}
C {lab_pin.sym} 220 120 0 1 {name=l12 lab=vss}
T {1 fin: settles while ck is low, off the clock-to-q path} 290 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 260 0 0 {name=Ng1n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 180 260 0 0 {name=l13 lab=n4}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=g1_s1}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l16 lab=vss}
T {1 fin: settles while ck is low, off the clock-to-q path} 290 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -120 0 0 {name=Ng2p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -120 0 0 {name=l17 lab=mclrb}
C {lab_pin.sym} 860 -150 0 1 {name=l18 lab=n2}
C {lab_pin.sym} 860 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l20 lab=vdd}
T {1 fin: n2 rises after ck falls, half a period to settle} 930 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -260 0 0 {name=Ng2p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -260 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 860 -290 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 860 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 860 -260 0 1 {name=l24 lab=vdd}
T {1 fin: n2 rises after ck falls, half a period to settle} 930 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -400 0 0 {name=Ng2p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -400 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 860 -430 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 860 -370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 860 -400 0 1 {name=l28 lab=vdd}
T {1 fin: n2 rises after ck falls, half a period to settle} 930 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 120 0 0 {name=Ng2n1 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 820 120 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 860 90 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 860 150 0 1 {name=l31 lab=g2_s1}
C {lab_pin.sym} 860 120 0 1 {name=l32 lab=vss}
T {2 fins: three-high stack pulls n2 low on the ck edge} 930 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 260 0 0 {name=Ng2n2 model=nmos_lvt nfin=2 se=0 de=0}
C {lab_pin.sym} 820 260 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 860 230 0 1 {name=l34 lab=g2_s1}
C {lab_pin.sym} 860 290 0 1 {name=l35 lab=g2_s2}
C {lab_pin.sym} 860 260 0 1 {name=l36 lab=vss}
T {2 fins: three-high stack pulls n2 low on the ck edge} 930 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 400 0 0 {name=Ng2n3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 820 400 0 0 {name=l37 lab=mclrb}
C {lab_pin.sym} 860 370 0 1 {name=l38 lab=g2_s2}
C {lab_pin.sym} 860 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l40 lab=vss}
T {2 fins: three-high stack pulls n2 low on the ck edge} 930 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -120 0 0 {name=Ng3p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -120 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 1500 -150 0 1 {name=l42 lab=n3}
C {lab_pin.sym} 1500 -90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1500 -120 0 1 {name=l44 lab=vdd}
T {1 fin: n3 rises after ck falls, half a period to settle} 1570 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -260 0 0 {name=Ng3p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -260 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1500 -290 0 1 {name=l46 lab=n3}
C {lab_pin.sym} 1500 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1500 -260 0 1 {name=l48 lab=vdd}
T {1 fin: n3 rises after ck falls, half a period to settle} 1570 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -400 0 0 {name=Ng3p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -400 0 0 {name=l49 lab=ck}
C {lab_pin.sym} 1500 -430 0 1 {name=l50 lab=n3}
C {lab_pin.sym} 1500 -370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1500 -400 0 1 {name=l52 lab=vdd}
T {1 fin: n3 rises after ck falls, half a period to settle} 1570 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 120 0 0 {name=Ng3n1 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 1460 120 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 1500 90 0 1 {name=l54 lab=n3}
C {lab_pin.sym} 1500 150 0 1 {name=l55 lab=g3_s1}
C {lab_pin.sym} 1500 120 0 1 {name=l56 lab=vss}
T {2 fins: three-high stack pulls n3 low on the ck edge} 1570 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 260 0 0 {name=Ng3n2 model=nmos_lvt nfin=2 se=0 de=0}
C {lab_pin.sym} 1460 260 0 0 {name=l57 lab=n2}
C {lab_pin.sym} 1500 230 0 1 {name=l58 lab=g3_s1}
C {lab_pin.sym} 1500 290 0 1 {name=l59 lab=g3_s2}
C {lab_pin.sym} 1500 260 0 1 {name=l60 lab=vss}
T {2 fins: three-high stack pulls n3 low on the ck edge} 1570 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 400 0 0 {name=Ng3n3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 1460 400 0 0 {name=l61 lab=n4}
C {lab_pin.sym} 1500 370 0 1 {name=l62 lab=g3_s2}
C {lab_pin.sym} 1500 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1500 400 0 1 {name=l64 lab=vss}
T {2 fins: three-high stack pulls n3 low on the ck edge} 1570 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -120 0 0 {name=Ng4p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -120 0 0 {name=l65 lab=mclrb}
C {lab_pin.sym} 2140 -150 0 1 {name=l66 lab=n4}
C {lab_pin.sym} 2140 -90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2140 -120 0 1 {name=l68 lab=vdd}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -260 0 0 {name=Ng4p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -260 0 0 {name=l69 lab=d}
C {lab_pin.sym} 2140 -290 0 1 {name=l70 lab=n4}
C {lab_pin.sym} 2140 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2140 -260 0 1 {name=l72 lab=vdd}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -400 0 0 {name=Ng4p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -400 0 0 {name=l73 lab=n3}
C {lab_pin.sym} 2140 -430 0 1 {name=l74 lab=n4}
C {lab_pin.sym} 2140 -370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2140 -400 0 1 {name=l76 lab=vdd}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 120 0 0 {name=Ng4n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2100 120 0 0 {name=l77 lab=n3}
C {lab_pin.sym} 2140 90 0 1 {name=l78 lab=n4}
C {lab_pin.sym} 2140 150 0 1 {name=l79 lab=g4_s1}
C {lab_pin.sym} 2140 120 0 1 {name=l80 lab=vss}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 260 0 0 {name=Ng4n2 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 2100 260 0 0 {name=l81 lab=d}
C {lab_pin.sym} 2140 230 0 1 {name=l82 lab=g4_s1}
C {lab_pin.sym} 2140 290 0 1 {name=l83 lab=g4_s2}
C {lab_pin.sym} 2140 260 0 1 {name=l84 lab=vss}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 400 0 0 {name=Ng4n3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 2100 400 0 0 {name=l85 lab=mclrb}
C {lab_pin.sym} 2140 370 0 1 {name=l86 lab=g4_s2}
C {lab_pin.sym} 2140 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2140 400 0 1 {name=l88 lab=vss}
T {1 fin: settles while ck is low, off the clock-to-q path} 2210 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -120 0 0 {name=Ng5p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -120 0 0 {name=l89 lab=setb}
C {lab_pin.sym} 2780 -150 0 1 {name=l90 lab=q}
C {lab_pin.sym} 2780 -90 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2780 -120 0 1 {name=l92 lab=vdd}
T {1 fin: q rises one gate after n2 falls} 2850 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -260 0 0 {name=Ng5p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -260 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 2780 -290 0 1 {name=l94 lab=q}
C {lab_pin.sym} 2780 -230 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 -260 0 1 {name=l96 lab=vdd}
T {1 fin: q rises one gate after n2 falls} 2850 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -400 0 0 {name=Ng5p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -400 0 0 {name=l97 lab=n2}
C {lab_pin.sym} 2780 -430 0 1 {name=l98 lab=q}
C {lab_pin.sym} 2780 -370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2780 -400 0 1 {name=l100 lab=vdd}
T {1 fin: q rises one gate after n2 falls} 2850 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 120 0 0 {name=Ng5n1 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 2740 120 0 0 {name=l101 lab=n2}
C {lab_pin.sym} 2780 90 0 1 {name=l102 lab=q}
C {lab_pin.sym} 2780 150 0 1 {name=l103 lab=g5_s1}
C {lab_pin.sym} 2780 120 0 1 {name=l104 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 2850 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 260 0 0 {name=Ng5n2 model=nmos_lvt nfin=2 se=0 de=0}
C {lab_pin.sym} 2740 260 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2780 230 0 1 {name=l106 lab=g5_s1}
C {lab_pin.sym} 2780 290 0 1 {name=l107 lab=g5_s2}
C {lab_pin.sym} 2780 260 0 1 {name=l108 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 2850 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 400 0 0 {name=Ng5n3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 2740 400 0 0 {name=l109 lab=setb}
C {lab_pin.sym} 2780 370 0 1 {name=l110 lab=g5_s2}
C {lab_pin.sym} 2780 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2780 400 0 1 {name=l112 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 2850 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -120 0 0 {name=Ng6p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -120 0 0 {name=l113 lab=clrb}
C {lab_pin.sym} 3420 -150 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 3420 -90 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3420 -120 0 1 {name=l116 lab=vdd}
T {1 fin: qb rises one gate after n3 falls} 3490 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -260 0 0 {name=Ng6p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -260 0 0 {name=l117 lab=q}
C {lab_pin.sym} 3420 -290 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 3420 -230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3420 -260 0 1 {name=l120 lab=vdd}
T {1 fin: qb rises one gate after n3 falls} 3490 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -400 0 0 {name=Ng6p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -400 0 0 {name=l121 lab=n3}
C {lab_pin.sym} 3420 -430 0 1 {name=l122 lab=qb}
C {lab_pin.sym} 3420 -370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3420 -400 0 1 {name=l124 lab=vdd}
T {1 fin: qb rises one gate after n3 falls} 3490 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 120 0 0 {name=Ng6n1 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 3380 120 0 0 {name=l125 lab=n3}
C {lab_pin.sym} 3420 90 0 1 {name=l126 lab=qb}
C {lab_pin.sym} 3420 150 0 1 {name=l127 lab=g6_s1}
C {lab_pin.sym} 3420 120 0 1 {name=l128 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 3490 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 260 0 0 {name=Ng6n2 model=nmos_lvt nfin=2 se=0 de=0}
C {lab_pin.sym} 3380 260 0 0 {name=l129 lab=q}
C {lab_pin.sym} 3420 230 0 1 {name=l130 lab=g6_s1}
C {lab_pin.sym} 3420 290 0 1 {name=l131 lab=g6_s2}
C {lab_pin.sym} 3420 260 0 1 {name=l132 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 3490 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 400 0 0 {name=Ng6n3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 3380 400 0 0 {name=l133 lab=clrb}
C {lab_pin.sym} 3420 370 0 1 {name=l134 lab=g6_s2}
C {lab_pin.sym} 3420 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3420 400 0 1 {name=l136 lab=vss}
T {2 fins: three-high stack in the clock-to-q path} 3490 380 0 0 0.15 0.15 {}
C {capa.sym} 4140 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4140 -230 0 0 {name=l137 lab=n1}
C {lab_pin.sym} 4140 -170 0 0 {name=l138 lab=vss}
C {capa.sym} 4260 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4260 -230 0 0 {name=l139 lab=g1_s1}
C {lab_pin.sym} 4260 -170 0 0 {name=l140 lab=vss}
C {capa.sym} 4380 -200 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4380 -230 0 0 {name=l141 lab=n2}
C {lab_pin.sym} 4380 -170 0 0 {name=l142 lab=vss}
C {capa.sym} 4500 -200 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4500 -230 0 0 {name=l143 lab=g2_s1}
C {lab_pin.sym} 4500 -170 0 0 {name=l144 lab=vss}
C {capa.sym} 4620 -200 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4620 -230 0 0 {name=l145 lab=g2_s2}
C {lab_pin.sym} 4620 -170 0 0 {name=l146 lab=vss}
C {capa.sym} 4740 -200 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4740 -230 0 0 {name=l147 lab=n3}
C {lab_pin.sym} 4740 -170 0 0 {name=l148 lab=vss}
C {capa.sym} 4860 -200 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4860 -230 0 0 {name=l149 lab=g3_s1}
C {lab_pin.sym} 4860 -170 0 0 {name=l150 lab=vss}
C {capa.sym} 4980 -200 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4980 -230 0 0 {name=l151 lab=g3_s2}
C {lab_pin.sym} 4980 -170 0 0 {name=l152 lab=vss}
C {capa.sym} 4140 -40 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4140 -70 0 0 {name=l153 lab=n4}
C {lab_pin.sym} 4140 -10 0 0 {name=l154 lab=vss}
C {capa.sym} 4260 -40 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4260 -70 0 0 {name=l155 lab=g4_s1}
C {lab_pin.sym} 4260 -10 0 0 {name=l156 lab=vss}
C {capa.sym} 4380 -40 0 0 {name=Cw11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4380 -70 0 0 {name=l157 lab=g4_s2}
C {lab_pin.sym} 4380 -10 0 0 {name=l158 lab=vss}
C {capa.sym} 4500 -40 0 0 {name=Cw12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4500 -70 0 0 {name=l159 lab=q}
C {lab_pin.sym} 4500 -10 0 0 {name=l160 lab=vss}
C {capa.sym} 4620 -40 0 0 {name=Cw13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4620 -70 0 0 {name=l161 lab=g5_s1}
C {lab_pin.sym} 4620 -10 0 0 {name=l162 lab=vss}
C {capa.sym} 4740 -40 0 0 {name=Cw14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4740 -70 0 0 {name=l163 lab=g5_s2}
C {lab_pin.sym} 4740 -10 0 0 {name=l164 lab=vss}
C {capa.sym} 4860 -40 0 0 {name=Cw15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4860 -70 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 4860 -10 0 0 {name=l166 lab=vss}
C {capa.sym} 4980 -40 0 0 {name=Cw16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4980 -70 0 0 {name=l167 lab=g6_s1}
C {lab_pin.sym} 4980 -10 0 0 {name=l168 lab=vss}
C {capa.sym} 4140 120 0 0 {name=Cw17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4140 90 0 0 {name=l169 lab=g6_s2}
C {lab_pin.sym} 4140 150 0 0 {name=l170 lab=vss}
