v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {next state of the 6/7/8 counter} -240 -260 0 0 0.3 0.3 {}
T {binary up count, state 7 loads 2 (sel 0), 1 (sel 1) or 0 (sel 2 and 3)} -240 -220 0 0 0.2 0.2 {}
T {d1 and d2 are single complex gates on both polarities of the state} -240 -190 0 0 0.2 0.2 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=q2}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=q1}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=q0}
C {ipin.sym} -240 -40 0 0 {name=p4 lab=q2b}
C {ipin.sym} -240 0 0 0 {name=p5 lab=q1b}
C {ipin.sym} -240 40 0 0 {name=p6 lab=q0b}
C {ipin.sym} -240 80 0 0 {name=p7 lab=sel1}
C {ipin.sym} -240 120 0 0 {name=p8 lab=sel0}
C {opin.sym} -240 160 0 0 {name=p9 lab=d2}
C {opin.sym} -240 200 0 0 {name=p10 lab=d1}
C {opin.sym} -240 240 0 0 {name=p11 lab=d0}
C {iopin.sym} -240 280 0 0 {name=p12 lab=vdd}
C {iopin.sym} -240 320 0 0 {name=p13 lab=vss}
T {1 fin: sel is static} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Ni0p model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=sel0b}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {1 fin: sel is static} 740 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 -120 0 0 {name=Ni0n model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=sel0b}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vss}
T {1 fin: sel is static} 1260 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 -120 0 0 {name=Nl1p2 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=sel1}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 lab=l1_s1}
C {lab_pin.sym} 1220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=vdd}
T {1 fin: sel is static} 1780 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 -120 0 0 {name=Nl1p1 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 -120 0 0 {name=l13 lab=sel0}
C {lab_pin.sym} 1740 -150 0 1 {name=l14 lab=load1}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=l1_s1}
C {lab_pin.sym} 1740 -120 0 1 {name=l16 lab=vdd}
T {1 fin: sel is static} 220 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 80 0 0 {name=Nl1n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 80 0 0 {name=l17 lab=sel0}
C {lab_pin.sym} 180 50 0 1 {name=l18 lab=load1}
C {lab_pin.sym} 180 110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 180 80 0 1 {name=l20 lab=vss}
T {1 fin: sel is static} 740 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 80 0 0 {name=Nl1n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=sel1}
C {lab_pin.sym} 700 50 0 1 {name=l22 lab=load1}
C {lab_pin.sym} 700 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vss}
T {1 fin: sel is static} 1260 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 80 0 0 {name=Nl0p2 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 80 0 0 {name=l25 lab=sel1}
C {lab_pin.sym} 1220 50 0 1 {name=l26 lab=l0_s1}
C {lab_pin.sym} 1220 110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 80 0 1 {name=l28 lab=vdd}
T {1 fin: sel is static} 1780 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 80 0 0 {name=Nl0p1 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 80 0 0 {name=l29 lab=sel0b}
C {lab_pin.sym} 1740 50 0 1 {name=l30 lab=load0}
C {lab_pin.sym} 1740 110 0 1 {name=l31 lab=l0_s1}
C {lab_pin.sym} 1740 80 0 1 {name=l32 lab=vdd}
T {1 fin: sel is static} 220 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 280 0 0 {name=Nl0n1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 280 0 0 {name=l33 lab=sel0b}
C {lab_pin.sym} 180 250 0 1 {name=l34 lab=load0}
C {lab_pin.sym} 180 310 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 180 280 0 1 {name=l36 lab=vss}
T {1 fin: sel is static} 740 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 280 0 0 {name=Nl0n2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 280 0 0 {name=l37 lab=sel1}
C {lab_pin.sym} 700 250 0 1 {name=l38 lab=load0}
C {lab_pin.sym} 700 310 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 700 280 0 1 {name=l40 lab=vss}
T {1 fin: a whole ck4 period to settle} 1260 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 280 0 0 {name=Na0p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 280 0 0 {name=l41 lab=load0}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=a0}
C {lab_pin.sym} 1220 310 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1780 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 280 0 0 {name=Na0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 280 0 0 {name=l45 lab=q2}
C {lab_pin.sym} 1740 250 0 1 {name=l46 lab=a0}
C {lab_pin.sym} 1740 310 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1740 280 0 1 {name=l48 lab=vdd}
T {1 fin: a whole ck4 period to settle} 220 516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 480 0 0 {name=Na0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 480 0 0 {name=l49 lab=q1}
C {lab_pin.sym} 180 450 0 1 {name=l50 lab=a0}
C {lab_pin.sym} 180 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 180 480 0 1 {name=l52 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 480 0 0 {name=Na0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 660 480 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 700 450 0 1 {name=l54 lab=a0}
C {lab_pin.sym} 700 510 0 1 {name=l55 lab=a0_s1}
C {lab_pin.sym} 700 480 0 1 {name=l56 lab=vss}
T {1 fin: a whole ck4 period to settle} 1260 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 480 0 0 {name=Na0n2 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 1180 480 0 0 {name=l57 lab=q2}
C {lab_pin.sym} 1220 450 0 1 {name=l58 lab=a0_s1}
C {lab_pin.sym} 1220 510 0 1 {name=l59 lab=a0_s2}
C {lab_pin.sym} 1220 480 0 1 {name=l60 lab=vss}
T {1 fin: a whole ck4 period to settle} 1780 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 480 0 0 {name=Na0n3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1700 480 0 0 {name=l61 lab=load0}
C {lab_pin.sym} 1740 450 0 1 {name=l62 lab=a0_s2}
C {lab_pin.sym} 1740 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1740 480 0 1 {name=l64 lab=vss}
T {1 fin: a whole ck4 period to settle} 220 716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 680 0 0 {name=Nd0p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 680 0 0 {name=l65 lab=a0}
C {lab_pin.sym} 180 650 0 1 {name=l66 lab=d0}
C {lab_pin.sym} 180 710 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 180 680 0 1 {name=l68 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 680 0 0 {name=Nd0p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 680 0 0 {name=l69 lab=q0}
C {lab_pin.sym} 700 650 0 1 {name=l70 lab=d0}
C {lab_pin.sym} 700 710 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 700 680 0 1 {name=l72 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1260 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 680 0 0 {name=Nd0n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1180 680 0 0 {name=l73 lab=q0}
C {lab_pin.sym} 1220 650 0 1 {name=l74 lab=d0}
C {lab_pin.sym} 1220 710 0 1 {name=l75 lab=d0_s1}
C {lab_pin.sym} 1220 680 0 1 {name=l76 lab=vss}
T {1 fin: a whole ck4 period to settle} 1780 716 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 680 0 0 {name=Nd0n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1700 680 0 0 {name=l77 lab=a0}
C {lab_pin.sym} 1740 650 0 1 {name=l78 lab=d0_s1}
C {lab_pin.sym} 1740 710 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1740 680 0 1 {name=l80 lab=vss}
T {1 fin: a whole ck4 period to settle} 220 916 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 880 0 0 {name=Ngp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 880 0 0 {name=l81 lab=load1}
C {lab_pin.sym} 180 850 0 1 {name=l82 lab=g}
C {lab_pin.sym} 180 910 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 180 880 0 1 {name=l84 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 916 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 880 0 0 {name=Ngp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 880 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 700 850 0 1 {name=l86 lab=g}
C {lab_pin.sym} 700 910 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 700 880 0 1 {name=l88 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1260 916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 880 0 0 {name=Ngn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1180 880 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 1220 850 0 1 {name=l90 lab=g}
C {lab_pin.sym} 1220 910 0 1 {name=l91 lab=g_s1}
C {lab_pin.sym} 1220 880 0 1 {name=l92 lab=vss}
T {1 fin: a whole ck4 period to settle} 1780 916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 880 0 0 {name=Ngn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1700 880 0 0 {name=l93 lab=load1}
C {lab_pin.sym} 1740 850 0 1 {name=l94 lab=g_s1}
C {lab_pin.sym} 1740 910 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1740 880 0 1 {name=l96 lab=vss}
T {1 fin: a whole ck4 period to settle} 220 1116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 1080 0 0 {name=Nd1p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 1080 0 0 {name=l97 lab=q1b}
C {lab_pin.sym} 180 1050 0 1 {name=l98 lab=d1_u}
C {lab_pin.sym} 180 1110 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 180 1080 0 1 {name=l100 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 1116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 1080 0 0 {name=Nd1p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 1080 0 0 {name=l101 lab=q0b}
C {lab_pin.sym} 700 1050 0 1 {name=l102 lab=d1_u}
C {lab_pin.sym} 700 1110 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 700 1080 0 1 {name=l104 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1260 1116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1080 0 0 {name=Nd1p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1080 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 1220 1050 0 1 {name=l106 lab=d1}
C {lab_pin.sym} 1220 1110 0 1 {name=l107 lab=d1_u}
C {lab_pin.sym} 1220 1080 0 1 {name=l108 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1780 1116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 1080 0 0 {name=Nd1p4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1080 0 0 {name=l109 lab=q0}
C {lab_pin.sym} 1740 1050 0 1 {name=l110 lab=d1}
C {lab_pin.sym} 1740 1110 0 1 {name=l111 lab=d1_u}
C {lab_pin.sym} 1740 1080 0 1 {name=l112 lab=vdd}
T {1 fin: a whole ck4 period to settle} 220 1316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 1280 0 0 {name=Nd1p5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 1280 0 0 {name=l113 lab=g}
C {lab_pin.sym} 180 1250 0 1 {name=l114 lab=d1}
C {lab_pin.sym} 180 1310 0 1 {name=l115 lab=d1_u}
C {lab_pin.sym} 180 1280 0 1 {name=l116 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 1316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 1280 0 0 {name=Nd1n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 660 1280 0 0 {name=l117 lab=q1b}
C {lab_pin.sym} 700 1250 0 1 {name=l118 lab=d1}
C {lab_pin.sym} 700 1310 0 1 {name=l119 lab=d1_a}
C {lab_pin.sym} 700 1280 0 1 {name=l120 lab=vss}
T {1 fin: a whole ck4 period to settle} 1260 1316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1280 0 0 {name=Nd1n2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 1280 0 0 {name=l121 lab=q0b}
C {lab_pin.sym} 1220 1250 0 1 {name=l122 lab=d1_a}
C {lab_pin.sym} 1220 1310 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=l124 lab=vss}
T {1 fin: a whole ck4 period to settle} 1780 1316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 1280 0 0 {name=Nd1n3 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 1280 0 0 {name=l125 lab=q1}
C {lab_pin.sym} 1740 1250 0 1 {name=l126 lab=d1}
C {lab_pin.sym} 1740 1310 0 1 {name=l127 lab=d1_b}
C {lab_pin.sym} 1740 1280 0 1 {name=l128 lab=vss}
T {1 fin: a whole ck4 period to settle} 220 1516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 1480 0 0 {name=Nd1n4 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 140 1480 0 0 {name=l129 lab=q0}
C {lab_pin.sym} 180 1450 0 1 {name=l130 lab=d1_b}
C {lab_pin.sym} 180 1510 0 1 {name=l131 lab=d1_c}
C {lab_pin.sym} 180 1480 0 1 {name=l132 lab=vss}
T {1 fin: a whole ck4 period to settle} 740 1516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 1480 0 0 {name=Nd1n5 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 660 1480 0 0 {name=l133 lab=g}
C {lab_pin.sym} 700 1450 0 1 {name=l134 lab=d1_c}
C {lab_pin.sym} 700 1510 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 700 1480 0 1 {name=l136 lab=vss}
T {1 fin: a whole ck4 period to settle} 1260 1516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1480 0 0 {name=Nd2p1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 1480 0 0 {name=l137 lab=q2}
C {lab_pin.sym} 1220 1450 0 1 {name=l138 lab=d2_u}
C {lab_pin.sym} 1220 1510 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1220 1480 0 1 {name=l140 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1780 1516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 1480 0 0 {name=Nd2p2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 1480 0 0 {name=l141 lab=q1}
C {lab_pin.sym} 1740 1450 0 1 {name=l142 lab=d2_u}
C {lab_pin.sym} 1740 1510 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1740 1480 0 1 {name=l144 lab=vdd}
T {1 fin: a whole ck4 period to settle} 220 1716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 1680 0 0 {name=Nd2p3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 1680 0 0 {name=l145 lab=q0}
C {lab_pin.sym} 180 1650 0 1 {name=l146 lab=d2_u}
C {lab_pin.sym} 180 1710 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 180 1680 0 1 {name=l148 lab=vdd}
T {1 fin: a whole ck4 period to settle} 740 1716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 1680 0 0 {name=Nd2p4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 1680 0 0 {name=l149 lab=q2b}
C {lab_pin.sym} 700 1650 0 1 {name=l150 lab=d2}
C {lab_pin.sym} 700 1710 0 1 {name=l151 lab=d2_u}
C {lab_pin.sym} 700 1680 0 1 {name=l152 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1260 1716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 1680 0 0 {name=Nd2p5 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 1680 0 0 {name=l153 lab=q1b}
C {lab_pin.sym} 1220 1650 0 1 {name=l154 lab=d2_v}
C {lab_pin.sym} 1220 1710 0 1 {name=l155 lab=d2_u}
C {lab_pin.sym} 1220 1680 0 1 {name=l156 lab=vdd}
T {1 fin: a whole ck4 period to settle} 1780 1716 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 1680 0 0 {name=Nd2p6 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1700 1680 0 0 {name=l157 lab=q0b}
C {lab_pin.sym} 1740 1650 0 1 {name=l158 lab=d2}
C {lab_pin.sym} 1740 1710 0 1 {name=l159 lab=d2_v}
C {lab_pin.sym} 1740 1680 0 1 {name=l160 lab=vdd}
T {1 fin: a whole ck4 period to settle} 220 1916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 1880 0 0 {name=Nd2n1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 140 1880 0 0 {name=l161 lab=q2}
C {lab_pin.sym} 180 1850 0 1 {name=l162 lab=d2}
C {lab_pin.sym} 180 1910 0 1 {name=l163 lab=d2_a}
C {lab_pin.sym} 180 1880 0 1 {name=l164 lab=vss}
T {1 fin: a whole ck4 period to settle} 740 1916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 1880 0 0 {name=Nd2n2 model=nmos_lvt nfin=1 se=0 de=0}
C {lab_pin.sym} 660 1880 0 0 {name=l165 lab=q1}
C {lab_pin.sym} 700 1850 0 1 {name=l166 lab=d2_a}
C {lab_pin.sym} 700 1910 0 1 {name=l167 lab=d2_b}
C {lab_pin.sym} 700 1880 0 1 {name=l168 lab=vss}
T {1 fin: a whole ck4 period to settle} 1260 1916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 1880 0 0 {name=Nd2n3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 1880 0 0 {name=l169 lab=q0}
C {lab_pin.sym} 1220 1850 0 1 {name=l170 lab=d2_b}
C {lab_pin.sym} 1220 1910 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1220 1880 0 1 {name=l172 lab=vss}
T {1 fin: a whole ck4 period to settle} 1780 1916 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 1880 0 0 {name=Nd2n4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 1880 0 0 {name=l173 lab=q2b}
C {lab_pin.sym} 1740 1850 0 1 {name=l174 lab=d2}
C {lab_pin.sym} 1740 1910 0 1 {name=l175 lab=d2_c}
C {lab_pin.sym} 1740 1880 0 1 {name=l176 lab=vss}
T {1 fin: a whole ck4 period to settle} 220 2116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 2080 0 0 {name=Nd2n5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 2080 0 0 {name=l177 lab=q1b}
C {lab_pin.sym} 180 2050 0 1 {name=l178 lab=d2_c}
C {lab_pin.sym} 180 2110 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 180 2080 0 1 {name=l180 lab=vss}
T {1 fin: a whole ck4 period to settle} 740 2116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 2080 0 0 {name=Nd2n6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 660 2080 0 0 {name=l181 lab=q0b}
C {lab_pin.sym} 700 2050 0 1 {name=l182 lab=d2_c}
C {lab_pin.sym} 700 2110 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 700 2080 0 1 {name=l184 lab=vss}
C {capa.sym} 160 2340 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 2310 0 0 {name=l185 lab=sel0b}
C {lab_pin.sym} 160 2370 0 0 {name=l186 lab=vss}
C {capa.sym} 280 2340 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 2310 0 0 {name=l187 lab=l1_s1}
C {lab_pin.sym} 280 2370 0 0 {name=l188 lab=vss}
C {capa.sym} 400 2340 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2310 0 0 {name=l189 lab=load1}
C {lab_pin.sym} 400 2370 0 0 {name=l190 lab=vss}
C {capa.sym} 520 2340 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 2310 0 0 {name=l191 lab=l0_s1}
C {lab_pin.sym} 520 2370 0 0 {name=l192 lab=vss}
C {capa.sym} 640 2340 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 2310 0 0 {name=l193 lab=load0}
C {lab_pin.sym} 640 2370 0 0 {name=l194 lab=vss}
C {capa.sym} 760 2340 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 2310 0 0 {name=l195 lab=a0}
C {lab_pin.sym} 760 2370 0 0 {name=l196 lab=vss}
C {capa.sym} 880 2340 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 2310 0 0 {name=l197 lab=a0_s1}
C {lab_pin.sym} 880 2370 0 0 {name=l198 lab=vss}
C {capa.sym} 1000 2340 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 2310 0 0 {name=l199 lab=a0_s2}
C {lab_pin.sym} 1000 2370 0 0 {name=l200 lab=vss}
C {capa.sym} 1120 2340 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 2310 0 0 {name=l201 lab=d0}
C {lab_pin.sym} 1120 2370 0 0 {name=l202 lab=vss}
C {capa.sym} 1240 2340 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 2310 0 0 {name=l203 lab=d0_s1}
C {lab_pin.sym} 1240 2370 0 0 {name=l204 lab=vss}
C {capa.sym} 1360 2340 0 0 {name=Cw11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 2310 0 0 {name=l205 lab=g}
C {lab_pin.sym} 1360 2370 0 0 {name=l206 lab=vss}
C {capa.sym} 1480 2340 0 0 {name=Cw12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1480 2310 0 0 {name=l207 lab=g_s1}
C {lab_pin.sym} 1480 2370 0 0 {name=l208 lab=vss}
C {capa.sym} 160 2500 0 0 {name=Cw13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 2470 0 0 {name=l209 lab=d1_u}
C {lab_pin.sym} 160 2530 0 0 {name=l210 lab=vss}
C {capa.sym} 280 2500 0 0 {name=Cw14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 2470 0 0 {name=l211 lab=d1}
C {lab_pin.sym} 280 2530 0 0 {name=l212 lab=vss}
C {capa.sym} 400 2500 0 0 {name=Cw15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2470 0 0 {name=l213 lab=d1_a}
C {lab_pin.sym} 400 2530 0 0 {name=l214 lab=vss}
C {capa.sym} 520 2500 0 0 {name=Cw16 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 2470 0 0 {name=l215 lab=d1_b}
C {lab_pin.sym} 520 2530 0 0 {name=l216 lab=vss}
C {capa.sym} 640 2500 0 0 {name=Cw17 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 2470 0 0 {name=l217 lab=d1_c}
C {lab_pin.sym} 640 2530 0 0 {name=l218 lab=vss}
C {capa.sym} 760 2500 0 0 {name=Cw18 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 2470 0 0 {name=l219 lab=d2_u}
C {lab_pin.sym} 760 2530 0 0 {name=l220 lab=vss}
C {capa.sym} 880 2500 0 0 {name=Cw19 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 2470 0 0 {name=l221 lab=d2}
C {lab_pin.sym} 880 2530 0 0 {name=l222 lab=vss}
C {capa.sym} 1000 2500 0 0 {name=Cw20 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 2470 0 0 {name=l223 lab=d2_v}
C {lab_pin.sym} 1000 2530 0 0 {name=l224 lab=vss}
C {capa.sym} 1120 2500 0 0 {name=Cw21 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1120 2470 0 0 {name=l225 lab=d2_a}
C {lab_pin.sym} 1120 2530 0 0 {name=l226 lab=vss}
C {capa.sym} 1240 2500 0 0 {name=Cw22 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1240 2470 0 0 {name=l227 lab=d2_b}
C {lab_pin.sym} 1240 2530 0 0 {name=l228 lab=vss}
C {capa.sym} 1360 2500 0 0 {name=Cw23 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1360 2470 0 0 {name=l229 lab=d2_c}
C {lab_pin.sym} 1360 2530 0 0 {name=l230 lab=vss}
