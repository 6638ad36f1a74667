v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preset of the 6/7/8 counter while rel is low} -200 -700 0 0 0.3 0.3 {}
T {bits 1 and 0 are preset to the complement of start,} -200 -640 0 0 0.2 0.2 {}
T {so at modulus 8 the first div edge follows ck4 edge start+1} -200 -610 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=rel}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=start2}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=start1}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=start0}
C {opin.sym} -200 -120 0 0 {name=p5 lab=setb2}
C {opin.sym} -200 -80 0 0 {name=p6 lab=clrb2}
C {opin.sym} -200 -40 0 0 {name=p7 lab=setb1}
C {opin.sym} -200 0 0 0 {name=p8 lab=clrb1}
C {opin.sym} -200 40 0 0 {name=p9 lab=setb0}
C {opin.sym} -200 80 0 0 {name=p10 lab=clrb0}
C {iopin.sym} -200 120 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Nrp model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=rel}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=relb}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {1 fin: static decode, settles in standby} 290 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Nrn model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=rel}
C {lab_pin.sym} 220 90 0 1 {name=l6 lab=relb}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {1 fin: static decode, settles in standby} 290 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -120 0 0 {name=Ni2p model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -120 0 0 {name=l9 lab=start2}
C {lab_pin.sym} 860 -150 0 1 {name=l10 lab=startb2}
C {lab_pin.sym} 860 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l12 lab=vdd}
T {1 fin: static decode, settles in standby} 930 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 120 0 0 {name=Ni2n model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 120 0 0 {name=l13 lab=start2}
C {lab_pin.sym} 860 90 0 1 {name=l14 lab=startb2}
C {lab_pin.sym} 860 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l16 lab=vss}
T {1 fin: static decode, settles in standby} 930 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -120 0 0 {name=Ni1p model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -120 0 0 {name=l17 lab=start1}
C {lab_pin.sym} 1500 -150 0 1 {name=l18 lab=startb1}
C {lab_pin.sym} 1500 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1500 -120 0 1 {name=l20 lab=vdd}
T {1 fin: static decode, settles in standby} 1570 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 120 0 0 {name=Ni1n model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 120 0 0 {name=l21 lab=start1}
C {lab_pin.sym} 1500 90 0 1 {name=l22 lab=startb1}
C {lab_pin.sym} 1500 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1500 120 0 1 {name=l24 lab=vss}
T {1 fin: static decode, settles in standby} 1570 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -120 0 0 {name=Ni0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -120 0 0 {name=l25 lab=start0}
C {lab_pin.sym} 2140 -150 0 1 {name=l26 lab=startb0}
C {lab_pin.sym} 2140 -90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2140 -120 0 1 {name=l28 lab=vdd}
T {1 fin: static decode, settles in standby} 2210 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 120 0 0 {name=Ni0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 2100 120 0 0 {name=l29 lab=start0}
C {lab_pin.sym} 2140 90 0 1 {name=l30 lab=startb0}
C {lab_pin.sym} 2140 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2140 120 0 1 {name=l32 lab=vss}
T {1 fin: static decode, settles in standby} 2210 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -120 0 0 {name=Ns2p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -120 0 0 {name=l33 lab=relb}
C {lab_pin.sym} 2780 -150 0 1 {name=l34 lab=setb2}
C {lab_pin.sym} 2780 -90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2780 -120 0 1 {name=l36 lab=vdd}
T {1 fin: static decode, settles in standby} 2850 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -260 0 0 {name=Ns2p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -260 0 0 {name=l37 lab=start2}
C {lab_pin.sym} 2780 -290 0 1 {name=l38 lab=setb2}
C {lab_pin.sym} 2780 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2780 -260 0 1 {name=l40 lab=vdd}
T {1 fin: static decode, settles in standby} 2850 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 120 0 0 {name=Ns2n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2740 120 0 0 {name=l41 lab=start2}
C {lab_pin.sym} 2780 90 0 1 {name=l42 lab=setb2}
C {lab_pin.sym} 2780 150 0 1 {name=l43 lab=s2_s1}
C {lab_pin.sym} 2780 120 0 1 {name=l44 lab=vss}
T {1 fin: static decode, settles in standby} 2850 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 260 0 0 {name=Ns2n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 2740 260 0 0 {name=l45 lab=relb}
C {lab_pin.sym} 2780 230 0 1 {name=l46 lab=s2_s1}
C {lab_pin.sym} 2780 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2780 260 0 1 {name=l48 lab=vss}
T {1 fin: static decode, settles in standby} 2850 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -120 0 0 {name=Nc2p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -120 0 0 {name=l49 lab=relb}
C {lab_pin.sym} 3420 -150 0 1 {name=l50 lab=clrb2}
C {lab_pin.sym} 3420 -90 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3420 -120 0 1 {name=l52 lab=vdd}
T {1 fin: static decode, settles in standby} 3490 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -260 0 0 {name=Nc2p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -260 0 0 {name=l53 lab=startb2}
C {lab_pin.sym} 3420 -290 0 1 {name=l54 lab=clrb2}
C {lab_pin.sym} 3420 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3420 -260 0 1 {name=l56 lab=vdd}
T {1 fin: static decode, settles in standby} 3490 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 120 0 0 {name=Nc2n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 3380 120 0 0 {name=l57 lab=startb2}
C {lab_pin.sym} 3420 90 0 1 {name=l58 lab=clrb2}
C {lab_pin.sym} 3420 150 0 1 {name=l59 lab=c2_s1}
C {lab_pin.sym} 3420 120 0 1 {name=l60 lab=vss}
T {1 fin: static decode, settles in standby} 3490 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 260 0 0 {name=Nc2n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 3380 260 0 0 {name=l61 lab=relb}
C {lab_pin.sym} 3420 230 0 1 {name=l62 lab=c2_s1}
C {lab_pin.sym} 3420 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3420 260 0 1 {name=l64 lab=vss}
T {1 fin: static decode, settles in standby} 3490 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4040 -120 0 0 {name=Ns1p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 -120 0 0 {name=l65 lab=relb}
C {lab_pin.sym} 4060 -150 0 1 {name=l66 lab=setb1}
C {lab_pin.sym} 4060 -90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 4060 -120 0 1 {name=l68 lab=vdd}
T {1 fin: static decode, settles in standby} 4130 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4040 -260 0 0 {name=Ns1p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 -260 0 0 {name=l69 lab=startb1}
C {lab_pin.sym} 4060 -290 0 1 {name=l70 lab=setb1}
C {lab_pin.sym} 4060 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 4060 -260 0 1 {name=l72 lab=vdd}
T {1 fin: static decode, settles in standby} 4130 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4040 120 0 0 {name=Ns1n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 4020 120 0 0 {name=l73 lab=startb1}
C {lab_pin.sym} 4060 90 0 1 {name=l74 lab=setb1}
C {lab_pin.sym} 4060 150 0 1 {name=l75 lab=s1_s1}
C {lab_pin.sym} 4060 120 0 1 {name=l76 lab=vss}
T {1 fin: static decode, settles in standby} 4130 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4040 260 0 0 {name=Ns1n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 4020 260 0 0 {name=l77 lab=relb}
C {lab_pin.sym} 4060 230 0 1 {name=l78 lab=s1_s1}
C {lab_pin.sym} 4060 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 4060 260 0 1 {name=l80 lab=vss}
T {1 fin: static decode, settles in standby} 4130 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4680 -120 0 0 {name=Nc1p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4660 -120 0 0 {name=l81 lab=relb}
C {lab_pin.sym} 4700 -150 0 1 {name=l82 lab=clrb1}
C {lab_pin.sym} 4700 -90 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 4700 -120 0 1 {name=l84 lab=vdd}
T {1 fin: static decode, settles in standby} 4770 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4680 -260 0 0 {name=Nc1p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4660 -260 0 0 {name=l85 lab=start1}
C {lab_pin.sym} 4700 -290 0 1 {name=l86 lab=clrb1}
C {lab_pin.sym} 4700 -230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 4700 -260 0 1 {name=l88 lab=vdd}
T {1 fin: static decode, settles in standby} 4770 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4680 120 0 0 {name=Nc1n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 4660 120 0 0 {name=l89 lab=start1}
C {lab_pin.sym} 4700 90 0 1 {name=l90 lab=clrb1}
C {lab_pin.sym} 4700 150 0 1 {name=l91 lab=c1_s1}
C {lab_pin.sym} 4700 120 0 1 {name=l92 lab=vss}
T {1 fin: static decode, settles in standby} 4770 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4680 260 0 0 {name=Nc1n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 4660 260 0 0 {name=l93 lab=relb}
C {lab_pin.sym} 4700 230 0 1 {name=l94 lab=c1_s1}
C {lab_pin.sym} 4700 290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4700 260 0 1 {name=l96 lab=vss}
T {1 fin: static decode, settles in standby} 4770 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5320 -120 0 0 {name=Ns0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5300 -120 0 0 {name=l97 lab=relb}
C {lab_pin.sym} 5340 -150 0 1 {name=l98 lab=setb0}
C {lab_pin.sym} 5340 -90 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 5340 -120 0 1 {name=l100 lab=vdd}
T {1 fin: static decode, settles in standby} 5410 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5320 -260 0 0 {name=Ns0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5300 -260 0 0 {name=l101 lab=startb0}
C {lab_pin.sym} 5340 -290 0 1 {name=l102 lab=setb0}
C {lab_pin.sym} 5340 -230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 5340 -260 0 1 {name=l104 lab=vdd}
T {1 fin: static decode, settles in standby} 5410 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5320 120 0 0 {name=Ns0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 5300 120 0 0 {name=l105 lab=startb0}
C {lab_pin.sym} 5340 90 0 1 {name=l106 lab=setb0}
C {lab_pin.sym} 5340 150 0 1 {name=l107 lab=s0_s1}
C {lab_pin.sym} 5340 120 0 1 {name=l108 lab=vss}
T {1 fin: static decode, settles in standby} 5410 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5320 260 0 0 {name=Ns0n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 5300 260 0 0 {name=l109 lab=relb}
C {lab_pin.sym} 5340 230 0 1 {name=l110 lab=s0_s1}
C {lab_pin.sym} 5340 290 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 5340 260 0 1 {name=l112 lab=vss}
T {1 fin: static decode, settles in standby} 5410 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5960 -120 0 0 {name=Nc0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5940 -120 0 0 {name=l113 lab=relb}
C {lab_pin.sym} 5980 -150 0 1 {name=l114 lab=clrb0}
C {lab_pin.sym} 5980 -90 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 5980 -120 0 1 {name=l116 lab=vdd}
T {1 fin: static decode, settles in standby} 6050 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5960 -260 0 0 {name=Nc0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5940 -260 0 0 {name=l117 lab=start0}
C {lab_pin.sym} 5980 -290 0 1 {name=l118 lab=clrb0}
C {lab_pin.sym} 5980 -230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 5980 -260 0 1 {name=l120 lab=vdd}
T {1 fin: static decode, settles in standby} 6050 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5960 120 0 0 {name=Nc0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 5940 120 0 0 {name=l121 lab=start0}
C {lab_pin.sym} 5980 90 0 1 {name=l122 lab=clrb0}
C {lab_pin.sym} 5980 150 0 1 {name=l123 lab=c0_s1}
C {lab_pin.sym} 5980 120 0 1 {name=l124 lab=vss}
T {1 fin: static decode, settles in standby} 6050 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5960 260 0 0 {name=Nc0n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 5940 260 0 0 {name=l125 lab=relb}
C {lab_pin.sym} 5980 230 0 1 {name=l126 lab=c0_s1}
C {lab_pin.sym} 5980 290 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 5980 260 0 1 {name=l128 lab=vss}
T {1 fin: static decode, settles in standby} 6050 240 0 0 0.15 0.15 {}
C {capa.sym} 6700 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6700 -230 0 0 {name=l129 lab=relb}
C {lab_pin.sym} 6700 -170 0 0 {name=l130 lab=vss}
C {capa.sym} 6820 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6820 -230 0 0 {name=l131 lab=startb2}
C {lab_pin.sym} 6820 -170 0 0 {name=l132 lab=vss}
C {capa.sym} 6940 -200 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6940 -230 0 0 {name=l133 lab=startb1}
C {lab_pin.sym} 6940 -170 0 0 {name=l134 lab=vss}
C {capa.sym} 7060 -200 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7060 -230 0 0 {name=l135 lab=startb0}
C {lab_pin.sym} 7060 -170 0 0 {name=l136 lab=vss}
C {capa.sym} 7180 -200 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7180 -230 0 0 {name=l137 lab=setb2}
C {lab_pin.sym} 7180 -170 0 0 {name=l138 lab=vss}
C {capa.sym} 7300 -200 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7300 -230 0 0 {name=l139 lab=s2_s1}
C {lab_pin.sym} 7300 -170 0 0 {name=l140 lab=vss}
C {capa.sym} 7420 -200 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7420 -230 0 0 {name=l141 lab=clrb2}
C {lab_pin.sym} 7420 -170 0 0 {name=l142 lab=vss}
C {capa.sym} 7540 -200 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7540 -230 0 0 {name=l143 lab=c2_s1}
C {lab_pin.sym} 7540 -170 0 0 {name=l144 lab=vss}
C {capa.sym} 6700 -40 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6700 -70 0 0 {name=l145 lab=setb1}
C {lab_pin.sym} 6700 -10 0 0 {name=l146 lab=vss}
C {capa.sym} 6820 -40 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6820 -70 0 0 {name=l147 lab=s1_s1}
C {lab_pin.sym} 6820 -10 0 0 {name=l148 lab=vss}
C {capa.sym} 6940 -40 0 0 {name=Cw11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 6940 -70 0 0 {name=l149 lab=clrb1}
C {lab_pin.sym} 6940 -10 0 0 {name=l150 lab=vss}
C {capa.sym} 7060 -40 0 0 {name=Cw12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7060 -70 0 0 {name=l151 lab=c1_s1}
C {lab_pin.sym} 7060 -10 0 0 {name=l152 lab=vss}
C {capa.sym} 7180 -40 0 0 {name=Cw13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7180 -70 0 0 {name=l153 lab=setb0}
C {lab_pin.sym} 7180 -10 0 0 {name=l154 lab=vss}
C {capa.sym} 7300 -40 0 0 {name=Cw14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7300 -70 0 0 {name=l155 lab=s0_s1}
C {lab_pin.sym} 7300 -10 0 0 {name=l156 lab=vss}
C {capa.sym} 7420 -40 0 0 {name=Cw15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7420 -70 0 0 {name=l157 lab=clrb0}
C {lab_pin.sym} 7420 -10 0 0 {name=l158 lab=vss}
C {capa.sym} 7540 -40 0 0 {name=Cw16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 7540 -70 0 0 {name=l159 lab=c0_s1}
C {lab_pin.sym} 7540 -10 0 0 {name=l160 lab=vss}
