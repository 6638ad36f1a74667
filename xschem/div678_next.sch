v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {next state of the 6/7/8 counter} -200 -700 0 0 0.3 0.3 {}
T {binary up count, state 7 loads 2 (sel 0), 1 (sel 1) or 0 (sel 2 and 3)} -200 -640 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=q2}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=q1}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=q0}
C {ipin.sym} -200 -160 0 0 {name=p4 lab=q2b}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=q1b}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=sel1}
C {ipin.sym} -200 -40 0 0 {name=p7 lab=sel0}
C {opin.sym} -200 0 0 0 {name=p8 lab=d2}
C {opin.sym} -200 40 0 0 {name=p9 lab=d1}
C {opin.sym} -200 80 0 0 {name=p10 lab=d0}
C {iopin.sym} -200 120 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Ni0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=sel0b}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {1 fin: sel is static} 290 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Ni0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 220 90 0 1 {name=l6 lab=sel0b}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {1 fin: sel is static} 290 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -120 0 0 {name=Nl1p2 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 820 -120 0 0 {name=l9 lab=sel1}
C {lab_pin.sym} 860 -150 0 1 {name=l10 lab=l1_s1}
C {lab_pin.sym} 860 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l12 lab=vdd}
T {1 fin: sel is static} 930 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -260 0 0 {name=Nl1p1 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 820 -260 0 0 {name=l13 lab=sel0}
C {lab_pin.sym} 860 -290 0 1 {name=l14 lab=load1}
C {lab_pin.sym} 860 -230 0 1 {name=l15 lab=l1_s1}
C {lab_pin.sym} 860 -260 0 1 {name=l16 lab=vdd}
T {1 fin: sel is static} 930 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 120 0 0 {name=Nl1n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 120 0 0 {name=l17 lab=sel0}
C {lab_pin.sym} 860 90 0 1 {name=l18 lab=load1}
C {lab_pin.sym} 860 150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l20 lab=vss}
T {1 fin: sel is static} 930 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 260 0 0 {name=Nl1n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 260 0 0 {name=l21 lab=sel1}
C {lab_pin.sym} 860 230 0 1 {name=l22 lab=load1}
C {lab_pin.sym} 860 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l24 lab=vss}
T {1 fin: sel is static} 930 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -120 0 0 {name=Nl0p2 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1460 -120 0 0 {name=l25 lab=sel1}
C {lab_pin.sym} 1500 -150 0 1 {name=l26 lab=l0_s1}
C {lab_pin.sym} 1500 -90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1500 -120 0 1 {name=l28 lab=vdd}
T {1 fin: sel is static} 1570 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -260 0 0 {name=Nl0p1 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1460 -260 0 0 {name=l29 lab=sel0b}
C {lab_pin.sym} 1500 -290 0 1 {name=l30 lab=load0}
C {lab_pin.sym} 1500 -230 0 1 {name=l31 lab=l0_s1}
C {lab_pin.sym} 1500 -260 0 1 {name=l32 lab=vdd}
T {1 fin: sel is static} 1570 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 120 0 0 {name=Nl0n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 120 0 0 {name=l33 lab=sel0b}
C {lab_pin.sym} 1500 90 0 1 {name=l34 lab=load0}
C {lab_pin.sym} 1500 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1500 120 0 1 {name=l36 lab=vss}
T {1 fin: sel is static} 1570 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 260 0 0 {name=Nl0n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1460 260 0 0 {name=l37 lab=sel1}
C {lab_pin.sym} 1500 230 0 1 {name=l38 lab=load0}
C {lab_pin.sym} 1500 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1500 260 0 1 {name=l40 lab=vss}
T {1 fin: sel is static} 1570 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -120 0 0 {name=Na0p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -120 0 0 {name=l41 lab=load0}
C {lab_pin.sym} 2140 -150 0 1 {name=l42 lab=a0}
C {lab_pin.sym} 2140 -90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2140 -120 0 1 {name=l44 lab=vdd}
T {1 fin: a whole ck4 period to settle} 2210 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -260 0 0 {name=Na0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -260 0 0 {name=l45 lab=q2}
C {lab_pin.sym} 2140 -290 0 1 {name=l46 lab=a0}
C {lab_pin.sym} 2140 -230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2140 -260 0 1 {name=l48 lab=vdd}
T {1 fin: a whole ck4 period to settle} 2210 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -400 0 0 {name=Na0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2100 -400 0 0 {name=l49 lab=q1}
C {lab_pin.sym} 2140 -430 0 1 {name=l50 lab=a0}
C {lab_pin.sym} 2140 -370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2140 -400 0 1 {name=l52 lab=vdd}
T {1 fin: a whole ck4 period to settle} 2210 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 120 0 0 {name=Na0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2100 120 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 2140 90 0 1 {name=l54 lab=a0}
C {lab_pin.sym} 2140 150 0 1 {name=l55 lab=a0_s1}
C {lab_pin.sym} 2140 120 0 1 {name=l56 lab=vss}
T {1 fin: a whole ck4 period to settle} 2210 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 260 0 0 {name=Na0n2 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 2100 260 0 0 {name=l57 lab=q2}
C {lab_pin.sym} 2140 230 0 1 {name=l58 lab=a0_s1}
C {lab_pin.sym} 2140 290 0 1 {name=l59 lab=a0_s2}
C {lab_pin.sym} 2140 260 0 1 {name=l60 lab=vss}
T {1 fin: a whole ck4 period to settle} 2210 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 400 0 0 {name=Na0n3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 2100 400 0 0 {name=l61 lab=load0}
C {lab_pin.sym} 2140 370 0 1 {name=l62 lab=a0_s2}
C {lab_pin.sym} 2140 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2140 400 0 1 {name=l64 lab=vss}
T {1 fin: a whole ck4 period to settle} 2210 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -120 0 0 {name=Nd0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -120 0 0 {name=l65 lab=a0}
C {lab_pin.sym} 2780 -150 0 1 {name=l66 lab=d0}
C {lab_pin.sym} 2780 -90 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2780 -120 0 1 {name=l68 lab=vdd}
T {1 fin: a whole ck4 period to settle} 2850 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -260 0 0 {name=Nd0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2740 -260 0 0 {name=l69 lab=q0}
C {lab_pin.sym} 2780 -290 0 1 {name=l70 lab=d0}
C {lab_pin.sym} 2780 -230 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2780 -260 0 1 {name=l72 lab=vdd}
T {1 fin: a whole ck4 period to settle} 2850 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 120 0 0 {name=Nd0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2740 120 0 0 {name=l73 lab=q0}
C {lab_pin.sym} 2780 90 0 1 {name=l74 lab=d0}
C {lab_pin.sym} 2780 150 0 1 {name=l75 lab=d0_s1}
C {lab_pin.sym} 2780 120 0 1 {name=l76 lab=vss}
T {1 fin: a whole ck4 period to settle} 2850 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 260 0 0 {name=Nd0n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 2740 260 0 0 {name=l77 lab=a0}
C {lab_pin.sym} 2780 230 0 1 {name=l78 lab=d0_s1}
C {lab_pin.sym} 2780 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2780 260 0 1 {name=l80 lab=vss}
T {1 fin: a whole ck4 period to settle} 2850 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -120 0 0 {name=Ngp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -120 0 0 {name=l81 lab=load1}
C {lab_pin.sym} 3420 -150 0 1 {name=l82 lab=g}
C {lab_pin.sym} 3420 -90 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3420 -120 0 1 {name=l84 lab=vdd}
T {1 fin: a whole ck4 period to settle} 3490 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 3400 -260 0 0 {name=Ngp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 3380 -260 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 3420 -290 0 1 {name=l86 lab=g}
C {lab_pin.sym} 3420 -230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3420 -260 0 1 {name=l88 lab=vdd}
T {1 fin: a whole ck4 period to settle} 3490 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 120 0 0 {name=Ngn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 3380 120 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 3420 90 0 1 {name=l90 lab=g}
C {lab_pin.sym} 3420 150 0 1 {name=l91 lab=g_s1}
C {lab_pin.sym} 3420 120 0 1 {name=l92 lab=vss}
T {1 fin: a whole ck4 period to settle} 3490 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 3400 260 0 0 {name=Ngn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 3380 260 0 0 {name=l93 lab=load1}
C {lab_pin.sym} 3420 230 0 1 {name=l94 lab=g_s1}
C {lab_pin.sym} 3420 290 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3420 260 0 1 {name=l96 lab=vss}
T {1 fin: a whole ck4 period to settle} 3490 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4040 -120 0 0 {name=Nep2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 -120 0 0 {name=l97 lab=g}
C {lab_pin.sym} 4060 -150 0 1 {name=l98 lab=e}
C {lab_pin.sym} 4060 -90 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 4060 -120 0 1 {name=l100 lab=vdd}
T {1 fin: a whole ck4 period to settle} 4130 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4040 -260 0 0 {name=Nep1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4020 -260 0 0 {name=l101 lab=q0}
C {lab_pin.sym} 4060 -290 0 1 {name=l102 lab=e}
C {lab_pin.sym} 4060 -230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4060 -260 0 1 {name=l104 lab=vdd}
T {1 fin: a whole ck4 period to settle} 4130 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4040 120 0 0 {name=Nen1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 4020 120 0 0 {name=l105 lab=q0}
C {lab_pin.sym} 4060 90 0 1 {name=l106 lab=e}
C {lab_pin.sym} 4060 150 0 1 {name=l107 lab=e_s1}
C {lab_pin.sym} 4060 120 0 1 {name=l108 lab=vss}
T {1 fin: a whole ck4 period to settle} 4130 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4040 260 0 0 {name=Nen2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 4020 260 0 0 {name=l109 lab=g}
C {lab_pin.sym} 4060 230 0 1 {name=l110 lab=e_s1}
C {lab_pin.sym} 4060 290 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4060 260 0 1 {name=l112 lab=vss}
T {1 fin: a whole ck4 period to settle} 4130 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4680 -120 0 0 {name=Nhp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4660 -120 0 0 {name=l113 lab=q1b}
C {lab_pin.sym} 4700 -150 0 1 {name=l114 lab=h}
C {lab_pin.sym} 4700 -90 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 4700 -120 0 1 {name=l116 lab=vdd}
T {1 fin: a whole ck4 period to settle} 4770 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 4680 -260 0 0 {name=Nhp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 4660 -260 0 0 {name=l117 lab=q0}
C {lab_pin.sym} 4700 -290 0 1 {name=l118 lab=h}
C {lab_pin.sym} 4700 -230 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 4700 -260 0 1 {name=l120 lab=vdd}
T {1 fin: a whole ck4 period to settle} 4770 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4680 120 0 0 {name=Nhn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 4660 120 0 0 {name=l121 lab=q0}
C {lab_pin.sym} 4700 90 0 1 {name=l122 lab=h}
C {lab_pin.sym} 4700 150 0 1 {name=l123 lab=h_s1}
C {lab_pin.sym} 4700 120 0 1 {name=l124 lab=vss}
T {1 fin: a whole ck4 period to settle} 4770 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 4680 260 0 0 {name=Nhn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 4660 260 0 0 {name=l125 lab=q1b}
C {lab_pin.sym} 4700 230 0 1 {name=l126 lab=h_s1}
C {lab_pin.sym} 4700 290 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4700 260 0 1 {name=l128 lab=vss}
T {1 fin: a whole ck4 period to settle} 4770 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5320 -120 0 0 {name=Nkp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5300 -120 0 0 {name=l129 lab=e}
C {lab_pin.sym} 5340 -150 0 1 {name=l130 lab=k}
C {lab_pin.sym} 5340 -90 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 5340 -120 0 1 {name=l132 lab=vdd}
T {1 fin: a whole ck4 period to settle} 5410 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5320 -260 0 0 {name=Nkp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5300 -260 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 5340 -290 0 1 {name=l134 lab=k}
C {lab_pin.sym} 5340 -230 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 5340 -260 0 1 {name=l136 lab=vdd}
T {1 fin: a whole ck4 period to settle} 5410 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5320 120 0 0 {name=Nkn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 5300 120 0 0 {name=l137 lab=q1}
C {lab_pin.sym} 5340 90 0 1 {name=l138 lab=k}
C {lab_pin.sym} 5340 150 0 1 {name=l139 lab=k_s1}
C {lab_pin.sym} 5340 120 0 1 {name=l140 lab=vss}
T {1 fin: a whole ck4 period to settle} 5410 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5320 260 0 0 {name=Nkn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 5300 260 0 0 {name=l141 lab=e}
C {lab_pin.sym} 5340 230 0 1 {name=l142 lab=k_s1}
C {lab_pin.sym} 5340 290 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5340 260 0 1 {name=l144 lab=vss}
T {1 fin: a whole ck4 period to settle} 5410 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5960 -120 0 0 {name=Nd1p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5940 -120 0 0 {name=l145 lab=k}
C {lab_pin.sym} 5980 -150 0 1 {name=l146 lab=d1}
C {lab_pin.sym} 5980 -90 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 5980 -120 0 1 {name=l148 lab=vdd}
T {1 fin: a whole ck4 period to settle} 6050 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 5960 -260 0 0 {name=Nd1p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 5940 -260 0 0 {name=l149 lab=h}
C {lab_pin.sym} 5980 -290 0 1 {name=l150 lab=d1}
C {lab_pin.sym} 5980 -230 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 5980 -260 0 1 {name=l152 lab=vdd}
T {1 fin: a whole ck4 period to settle} 6050 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5960 120 0 0 {name=Nd1n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 5940 120 0 0 {name=l153 lab=h}
C {lab_pin.sym} 5980 90 0 1 {name=l154 lab=d1}
C {lab_pin.sym} 5980 150 0 1 {name=l155 lab=d1_s1}
C {lab_pin.sym} 5980 120 0 1 {name=l156 lab=vss}
T {1 fin: a whole ck4 period to settle} 6050 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 5960 260 0 0 {name=Nd1n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 5940 260 0 0 {name=l157 lab=k}
C {lab_pin.sym} 5980 230 0 1 {name=l158 lab=d1_s1}
C {lab_pin.sym} 5980 290 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 5980 260 0 1 {name=l160 lab=vss}
T {1 fin: a whole ck4 period to settle} 6050 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 6600 -120 0 0 {name=Ncp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 6580 -120 0 0 {name=l161 lab=q1}
C {lab_pin.sym} 6620 -150 0 1 {name=l162 lab=c}
C {lab_pin.sym} 6620 -90 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 6620 -120 0 1 {name=l164 lab=vdd}
T {1 fin: a whole ck4 period to settle} 6690 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 6600 -260 0 0 {name=Ncp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 6580 -260 0 0 {name=l165 lab=q0}
C {lab_pin.sym} 6620 -290 0 1 {name=l166 lab=c}
C {lab_pin.sym} 6620 -230 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 6620 -260 0 1 {name=l168 lab=vdd}
T {1 fin: a whole ck4 period to settle} 6690 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 6600 120 0 0 {name=Ncn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 6580 120 0 0 {name=l169 lab=q0}
C {lab_pin.sym} 6620 90 0 1 {name=l170 lab=c}
C {lab_pin.sym} 6620 150 0 1 {name=l171 lab=c_s1}
C {lab_pin.sym} 6620 120 0 1 {name=l172 lab=vss}
T {1 fin: a whole ck4 period to settle} 6690 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 6600 260 0 0 {name=Ncn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 6580 260 0 0 {name=l173 lab=q1}
C {lab_pin.sym} 6620 230 0 1 {name=l174 lab=c_s1}
C {lab_pin.sym} 6620 290 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 6620 260 0 1 {name=l176 lab=vss}
T {1 fin: a whole ck4 period to settle} 6690 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7240 -120 0 0 {name=Nmp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 7220 -120 0 0 {name=l177 lab=q2}
C {lab_pin.sym} 7260 -150 0 1 {name=l178 lab=m}
C {lab_pin.sym} 7260 -90 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 7260 -120 0 1 {name=l180 lab=vdd}
T {1 fin: a whole ck4 period to settle} 7330 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7240 -260 0 0 {name=Nmp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 7220 -260 0 0 {name=l181 lab=c}
C {lab_pin.sym} 7260 -290 0 1 {name=l182 lab=m}
C {lab_pin.sym} 7260 -230 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 7260 -260 0 1 {name=l184 lab=vdd}
T {1 fin: a whole ck4 period to settle} 7330 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7240 120 0 0 {name=Nmn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 7220 120 0 0 {name=l185 lab=c}
C {lab_pin.sym} 7260 90 0 1 {name=l186 lab=m}
C {lab_pin.sym} 7260 150 0 1 {name=l187 lab=m_s1}
C {lab_pin.sym} 7260 120 0 1 {name=l188 lab=vss}
T {1 fin: a whole ck4 period to settle} 7330 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7240 260 0 0 {name=Nmn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 7220 260 0 0 {name=l189 lab=q2}
C {lab_pin.sym} 7260 230 0 1 {name=l190 lab=m_s1}
C {lab_pin.sym} 7260 290 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 7260 260 0 1 {name=l192 lab=vss}
T {1 fin: a whole ck4 period to settle} 7330 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7880 -120 0 0 {name=Npp3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 7860 -120 0 0 {name=l193 lab=q2b}
C {lab_pin.sym} 7900 -150 0 1 {name=l194 lab=p}
C {lab_pin.sym} 7900 -90 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 7900 -120 0 1 {name=l196 lab=vdd}
T {1 fin: a whole ck4 period to settle} 7970 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7880 -260 0 0 {name=Npp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 7860 -260 0 0 {name=l197 lab=q1}
C {lab_pin.sym} 7900 -290 0 1 {name=l198 lab=p}
C {lab_pin.sym} 7900 -230 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 7900 -260 0 1 {name=l200 lab=vdd}
T {1 fin: a whole ck4 period to settle} 7970 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 7880 -400 0 0 {name=Npp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 7860 -400 0 0 {name=l201 lab=q0}
C {lab_pin.sym} 7900 -430 0 1 {name=l202 lab=p}
C {lab_pin.sym} 7900 -370 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 7900 -400 0 1 {name=l204 lab=vdd}
T {1 fin: a whole ck4 period to settle} 7970 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7880 120 0 0 {name=Npn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 7860 120 0 0 {name=l205 lab=q0}
C {lab_pin.sym} 7900 90 0 1 {name=l206 lab=p}
C {lab_pin.sym} 7900 150 0 1 {name=l207 lab=p_s1}
C {lab_pin.sym} 7900 120 0 1 {name=l208 lab=vss}
T {1 fin: a whole ck4 period to settle} 7970 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7880 260 0 0 {name=Npn2 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 7860 260 0 0 {name=l209 lab=q1}
C {lab_pin.sym} 7900 230 0 1 {name=l210 lab=p_s1}
C {lab_pin.sym} 7900 290 0 1 {name=l211 lab=p_s2}
C {lab_pin.sym} 7900 260 0 1 {name=l212 lab=vss}
T {1 fin: a whole ck4 period to settle} 7970 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 7880 400 0 0 {name=Npn3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 7860 400 0 0 {name=l213 lab=q2b}
C {lab_pin.sym} 7900 370 0 1 {name=l214 lab=p_s2}
C {lab_pin.sym} 7900 430 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 7900 400 0 1 {name=l216 lab=vss}
T {1 fin: a whole ck4 period to settle} 7970 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 8520 -120 0 0 {name=Nd2p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 8500 -120 0 0 {name=l217 lab=p}
C {lab_pin.sym} 8540 -150 0 1 {name=l218 lab=d2}
C {lab_pin.sym} 8540 -90 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 8540 -120 0 1 {name=l220 lab=vdd}
T {1 fin: a whole ck4 period to settle} 8610 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 8520 -260 0 0 {name=Nd2p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 8500 -260 0 0 {name=l221 lab=m}
C {lab_pin.sym} 8540 -290 0 1 {name=l222 lab=d2}
C {lab_pin.sym} 8540 -230 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 8540 -260 0 1 {name=l224 lab=vdd}
T {1 fin: a whole ck4 period to settle} 8610 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8520 120 0 0 {name=Nd2n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 8500 120 0 0 {name=l225 lab=m}
C {lab_pin.sym} 8540 90 0 1 {name=l226 lab=d2}
C {lab_pin.sym} 8540 150 0 1 {name=l227 lab=d2_s1}
C {lab_pin.sym} 8540 120 0 1 {name=l228 lab=vss}
T {1 fin: a whole ck4 period to settle} 8610 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 8520 260 0 0 {name=Nd2n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 8500 260 0 0 {name=l229 lab=p}
C {lab_pin.sym} 8540 230 0 1 {name=l230 lab=d2_s1}
C {lab_pin.sym} 8540 290 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 8540 260 0 1 {name=l232 lab=vss}
T {1 fin: a whole ck4 period to settle} 8610 240 0 0 0.15 0.15 {}
C {capa.sym} 9260 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9260 -230 0 0 {name=l233 lab=sel0b}
C {lab_pin.sym} 9260 -170 0 0 {name=l234 lab=vss}
C {capa.sym} 9380 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9380 -230 0 0 {name=l235 lab=load1}
C {lab_pin.sym} 9380 -170 0 0 {name=l236 lab=vss}
C {capa.sym} 9500 -200 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9500 -230 0 0 {name=l237 lab=l1_s1}
C {lab_pin.sym} 9500 -170 0 0 {name=l238 lab=vss}
C {capa.sym} 9620 -200 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9620 -230 0 0 {name=l239 lab=load0}
C {lab_pin.sym} 9620 -170 0 0 {name=l240 lab=vss}
C {capa.sym} 9740 -200 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9740 -230 0 0 {name=l241 lab=l0_s1}
C {lab_pin.sym} 9740 -170 0 0 {name=l242 lab=vss}
C {capa.sym} 9860 -200 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9860 -230 0 0 {name=l243 lab=a0}
C {lab_pin.sym} 9860 -170 0 0 {name=l244 lab=vss}
C {capa.sym} 9980 -200 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9980 -230 0 0 {name=l245 lab=a0_s1}
C {lab_pin.sym} 9980 -170 0 0 {name=l246 lab=vss}
C {capa.sym} 10100 -200 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 10100 -230 0 0 {name=l247 lab=a0_s2}
C {lab_pin.sym} 10100 -170 0 0 {name=l248 lab=vss}
C {capa.sym} 9260 -40 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9260 -70 0 0 {name=l249 lab=d0}
C {lab_pin.sym} 9260 -10 0 0 {name=l250 lab=vss}
C {capa.sym} 9380 -40 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9380 -70 0 0 {name=l251 lab=d0_s1}
C {lab_pin.sym} 9380 -10 0 0 {name=l252 lab=vss}
C {capa.sym} 9500 -40 0 0 {name=Cw11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9500 -70 0 0 {name=l253 lab=g}
C {lab_pin.sym} 9500 -10 0 0 {name=l254 lab=vss}
C {capa.sym} 9620 -40 0 0 {name=Cw12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9620 -70 0 0 {name=l255 lab=g_s1}
C {lab_pin.sym} 9620 -10 0 0 {name=l256 lab=vss}
C {capa.sym} 9740 -40 0 0 {name=Cw13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9740 -70 0 0 {name=l257 lab=e}
C {lab_pin.sym} 9740 -10 0 0 {name=l258 lab=vss}
C {capa.sym} 9860 -40 0 0 {name=Cw14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9860 -70 0 0 {name=l259 lab=e_s1}
C {lab_pin.sym} 9860 -10 0 0 {name=l260 lab=vss}
C {capa.sym} 9980 -40 0 0 {name=Cw15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9980 -70 0 0 {name=l261 lab=h}
C {lab_pin.sym} 9980 -10 0 0 {name=l262 lab=vss}
C {capa.sym} 10100 -40 0 0 {name=Cw16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 10100 -70 0 0 {name=l263 lab=h_s1}
C {lab_pin.sym} 10100 -10 0 0 {name=l264 lab=vss}
C {capa.sym} 9260 120 0 0 {name=Cw17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9260 90 0 0 {name=l265 lab=k}
C {lab_pin.sym} 9260 150 0 0 {name=l266 lab=vss}
C {capa.sym} 9380 120 0 0 {name=Cw18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9380 90 0 0 {name=l267 lab=k_s1}
C {lab_pin.sym} 9380 150 0 0 {name=l268 lab=vss}
C {capa.sym} 9500 120 0 0 {name=Cw19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9500 90 0 0 {name=l269 lab=d1}
C {lab_pin.sym} 9500 150 0 0 {name=l270 lab=vss}
C {capa.sym} 9620 120 0 0 {name=Cw20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9620 90 0 0 {name=l271 lab=d1_s1}
C {lab_pin.sym} 9620 150 0 0 {name=l272 lab=vss}
C {capa.sym} 9740 120 0 0 {name=Cw21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9740 90 0 0 {name=l273 lab=c}
C {lab_pin.sym} 9740 150 0 0 {name=l274 lab=vss}
C {capa.sym} 9860 120 0 0 {name=Cw22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9860 90 0 0 {name=l275 lab=c_s1}
C {lab_pin.sym} 9860 150 0 0 {name=l276 lab=vss}
C {capa.sym} 9980 120 0 0 {name=Cw23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9980 90 0 0 {name=l277 lab=m}
C {lab_pin.sym} 9980 150 0 0 {name=l278 lab=vss}
C {capa.sym} 10100 120 0 0 {name=Cw24 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 10100 90 0 0 {name=l279 lab=m_s1}
C {lab_pin.sym} 10100 150 0 0 {name=l280 lab=vss}
C {capa.sym} 9260 280 0 0 {name=Cw25 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9260 250 0 0 {name=l281 lab=p}
C {lab_pin.sym} 9260 310 0 0 {name=l282 lab=vss}
C {capa.sym} 9380 280 0 0 {name=Cw26 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9380 250 0 0 {name=l283 lab=p_s1}
C {lab_pin.sym} 9380 310 0 0 {name=l284 lab=vss}
C {capa.sym} 9500 280 0 0 {name=Cw27 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9500 250 0 0 {name=l285 lab=p_s2}
C {lab_pin.sym} 9500 310 0 0 {name=l286 lab=vss}
C {capa.sym} 9620 280 0 0 {name=Cw28 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9620 250 0 0 {name=l287 lab=d2}
C {lab_pin.sym} 9620 310 0 0 {name=l288 lab=vss}
C {capa.sym} 9740 280 0 0 {name=Cw29 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 9740 250 0 0 {name=l289 lab=d2_s1}
C {lab_pin.sym} 9740 310 0 0 {name=l290 lab=vss}
