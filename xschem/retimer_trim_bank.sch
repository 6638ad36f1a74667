v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {32-step capacitor bank on the ramp node} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=t}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=trim4}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=trim3}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=trim2}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 20 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vss}
C {capa.sym} 0 0 0 0 {name=Cu4_0 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x4_0}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Ns4_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=trim4}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=x4_0}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 45 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw_x4_0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=x4_0}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cu4_1 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=x4_1}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 260 0 0 {name=Ns4_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 260 0 0 {name=l11 lab=trim4}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=x4_1}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 305 0 0 0.2 0.2 {}
C {capa.sym} 400 260 0 0 {name=Cw_x4_1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 230 0 0 {name=l15 lab=x4_1}
C {lab_pin.sym} 400 290 0 0 {name=l16 lab=vss}
C {capa.sym} 800 260 0 0 {name=Cu4_2 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 230 0 0 {name=l17 lab=t}
C {lab_pin.sym} 800 290 0 0 {name=l18 lab=x4_2}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 305 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 260 0 0 {name=Ns4_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 260 0 0 {name=l19 lab=trim4}
C {lab_pin.sym} 1220 230 0 1 {name=l20 lab=x4_2}
C {lab_pin.sym} 1220 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l22 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 305 0 0 0.2 0.2 {}
C {capa.sym} 0 520 0 0 {name=Cw_x4_2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 490 0 0 {name=l23 lab=x4_2}
C {lab_pin.sym} 0 550 0 0 {name=l24 lab=vss}
C {capa.sym} 400 520 0 0 {name=Cu4_3 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 490 0 0 {name=l25 lab=t}
C {lab_pin.sym} 400 550 0 0 {name=l26 lab=x4_3}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 565 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 520 0 0 {name=Ns4_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 520 0 0 {name=l27 lab=trim4}
C {lab_pin.sym} 820 490 0 1 {name=l28 lab=x4_3}
C {lab_pin.sym} 820 550 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l30 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 565 0 0 0.2 0.2 {}
C {capa.sym} 1200 520 0 0 {name=Cw_x4_3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l31 lab=x4_3}
C {lab_pin.sym} 1200 550 0 0 {name=l32 lab=vss}
C {capa.sym} 0 780 0 0 {name=Cu4_4 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 750 0 0 {name=l33 lab=t}
C {lab_pin.sym} 0 810 0 0 {name=l34 lab=x4_4}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 825 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 780 0 0 {name=Ns4_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 780 0 0 {name=l35 lab=trim4}
C {lab_pin.sym} 420 750 0 1 {name=l36 lab=x4_4}
C {lab_pin.sym} 420 810 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l38 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 825 0 0 0.2 0.2 {}
C {capa.sym} 800 780 0 0 {name=Cw_x4_4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 750 0 0 {name=l39 lab=x4_4}
C {lab_pin.sym} 800 810 0 0 {name=l40 lab=vss}
C {capa.sym} 1200 780 0 0 {name=Cu4_5 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l41 lab=t}
C {lab_pin.sym} 1200 810 0 0 {name=l42 lab=x4_5}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 825 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1040 0 0 {name=Ns4_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1040 0 0 {name=l43 lab=trim4}
C {lab_pin.sym} 20 1010 0 1 {name=l44 lab=x4_5}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l46 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 1085 0 0 0.2 0.2 {}
C {capa.sym} 400 1040 0 0 {name=Cw_x4_5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1010 0 0 {name=l47 lab=x4_5}
C {lab_pin.sym} 400 1070 0 0 {name=l48 lab=vss}
C {capa.sym} 800 1040 0 0 {name=Cu4_6 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 1010 0 0 {name=l49 lab=t}
C {lab_pin.sym} 800 1070 0 0 {name=l50 lab=x4_6}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 1085 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1040 0 0 {name=Ns4_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 1040 0 0 {name=l51 lab=trim4}
C {lab_pin.sym} 1220 1010 0 1 {name=l52 lab=x4_6}
C {lab_pin.sym} 1220 1070 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l54 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 1085 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cw_x4_6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l55 lab=x4_6}
C {lab_pin.sym} 0 1330 0 0 {name=l56 lab=vss}
C {capa.sym} 400 1300 0 0 {name=Cu4_7 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l57 lab=t}
C {lab_pin.sym} 400 1330 0 0 {name=l58 lab=x4_7}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 1345 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 1300 0 0 {name=Ns4_7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 1300 0 0 {name=l59 lab=trim4}
C {lab_pin.sym} 820 1270 0 1 {name=l60 lab=x4_7}
C {lab_pin.sym} 820 1330 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l62 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 1345 0 0 0.2 0.2 {}
C {capa.sym} 1200 1300 0 0 {name=Cw_x4_7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l63 lab=x4_7}
C {lab_pin.sym} 1200 1330 0 0 {name=l64 lab=vss}
C {capa.sym} 0 1560 0 0 {name=Cu4_8 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l65 lab=t}
C {lab_pin.sym} 0 1590 0 0 {name=l66 lab=x4_8}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 1605 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 1560 0 0 {name=Ns4_8 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 1560 0 0 {name=l67 lab=trim4}
C {lab_pin.sym} 420 1530 0 1 {name=l68 lab=x4_8}
C {lab_pin.sym} 420 1590 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 420 1560 0 1 {name=l70 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 1605 0 0 0.2 0.2 {}
C {capa.sym} 800 1560 0 0 {name=Cw_x4_8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 1530 0 0 {name=l71 lab=x4_8}
C {lab_pin.sym} 800 1590 0 0 {name=l72 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=Cu4_9 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l73 lab=t}
C {lab_pin.sym} 1200 1590 0 0 {name=l74 lab=x4_9}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 1605 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 1820 0 0 {name=Ns4_9 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 1820 0 0 {name=l75 lab=trim4}
C {lab_pin.sym} 20 1790 0 1 {name=l76 lab=x4_9}
C {lab_pin.sym} 20 1850 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l78 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 1865 0 0 0.2 0.2 {}
C {capa.sym} 400 1820 0 0 {name=Cw_x4_9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l79 lab=x4_9}
C {lab_pin.sym} 400 1850 0 0 {name=l80 lab=vss}
C {capa.sym} 800 1820 0 0 {name=Cu4_10 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 1790 0 0 {name=l81 lab=t}
C {lab_pin.sym} 800 1850 0 0 {name=l82 lab=x4_10}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 1865 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1820 0 0 {name=Ns4_10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 1820 0 0 {name=l83 lab=trim4}
C {lab_pin.sym} 1220 1790 0 1 {name=l84 lab=x4_10}
C {lab_pin.sym} 1220 1850 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1820 0 1 {name=l86 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 1865 0 0 0.2 0.2 {}
C {capa.sym} 0 2080 0 0 {name=Cw_x4_10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l87 lab=x4_10}
C {lab_pin.sym} 0 2110 0 0 {name=l88 lab=vss}
C {capa.sym} 400 2080 0 0 {name=Cu4_11 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 2050 0 0 {name=l89 lab=t}
C {lab_pin.sym} 400 2110 0 0 {name=l90 lab=x4_11}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 2125 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 2080 0 0 {name=Ns4_11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 2080 0 0 {name=l91 lab=trim4}
C {lab_pin.sym} 820 2050 0 1 {name=l92 lab=x4_11}
C {lab_pin.sym} 820 2110 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 820 2080 0 1 {name=l94 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 2125 0 0 0.2 0.2 {}
C {capa.sym} 1200 2080 0 0 {name=Cw_x4_11 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l95 lab=x4_11}
C {lab_pin.sym} 1200 2110 0 0 {name=l96 lab=vss}
C {capa.sym} 0 2340 0 0 {name=Cu4_12 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l97 lab=t}
C {lab_pin.sym} 0 2370 0 0 {name=l98 lab=x4_12}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 2385 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 2340 0 0 {name=Ns4_12 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 2340 0 0 {name=l99 lab=trim4}
C {lab_pin.sym} 420 2310 0 1 {name=l100 lab=x4_12}
C {lab_pin.sym} 420 2370 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 420 2340 0 1 {name=l102 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 2385 0 0 0.2 0.2 {}
C {capa.sym} 800 2340 0 0 {name=Cw_x4_12 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 2310 0 0 {name=l103 lab=x4_12}
C {lab_pin.sym} 800 2370 0 0 {name=l104 lab=vss}
C {capa.sym} 1200 2340 0 0 {name=Cu4_13 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 2310 0 0 {name=l105 lab=t}
C {lab_pin.sym} 1200 2370 0 0 {name=l106 lab=x4_13}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 2385 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 2600 0 0 {name=Ns4_13 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 2600 0 0 {name=l107 lab=trim4}
C {lab_pin.sym} 20 2570 0 1 {name=l108 lab=x4_13}
C {lab_pin.sym} 20 2630 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l110 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 2645 0 0 0.2 0.2 {}
C {capa.sym} 400 2600 0 0 {name=Cw_x4_13 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 2570 0 0 {name=l111 lab=x4_13}
C {lab_pin.sym} 400 2630 0 0 {name=l112 lab=vss}
C {capa.sym} 800 2600 0 0 {name=Cu4_14 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 2570 0 0 {name=l113 lab=t}
C {lab_pin.sym} 800 2630 0 0 {name=l114 lab=x4_14}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 2645 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 2600 0 0 {name=Ns4_14 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 2600 0 0 {name=l115 lab=trim4}
C {lab_pin.sym} 1220 2570 0 1 {name=l116 lab=x4_14}
C {lab_pin.sym} 1220 2630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l118 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 2645 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=Cw_x4_14 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l119 lab=x4_14}
C {lab_pin.sym} 0 2890 0 0 {name=l120 lab=vss}
C {capa.sym} 400 2860 0 0 {name=Cu4_15 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 2830 0 0 {name=l121 lab=t}
C {lab_pin.sym} 400 2890 0 0 {name=l122 lab=x4_15}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 2905 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 2860 0 0 {name=Ns4_15 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 2860 0 0 {name=l123 lab=trim4}
C {lab_pin.sym} 820 2830 0 1 {name=l124 lab=x4_15}
C {lab_pin.sym} 820 2890 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 820 2860 0 1 {name=l126 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 2905 0 0 0.2 0.2 {}
C {capa.sym} 1200 2860 0 0 {name=Cw_x4_15 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 2830 0 0 {name=l127 lab=x4_15}
C {lab_pin.sym} 1200 2890 0 0 {name=l128 lab=vss}
C {capa.sym} 0 3120 0 0 {name=Cu3_0 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l129 lab=t}
C {lab_pin.sym} 0 3150 0 0 {name=l130 lab=x3_0}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 3165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 3120 0 0 {name=Ns3_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 3120 0 0 {name=l131 lab=trim3}
C {lab_pin.sym} 420 3090 0 1 {name=l132 lab=x3_0}
C {lab_pin.sym} 420 3150 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 420 3120 0 1 {name=l134 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 3165 0 0 0.2 0.2 {}
C {capa.sym} 800 3120 0 0 {name=Cw_x3_0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 3090 0 0 {name=l135 lab=x3_0}
C {lab_pin.sym} 800 3150 0 0 {name=l136 lab=vss}
C {capa.sym} 1200 3120 0 0 {name=Cu3_1 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 3090 0 0 {name=l137 lab=t}
C {lab_pin.sym} 1200 3150 0 0 {name=l138 lab=x3_1}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 3165 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 3380 0 0 {name=Ns3_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 3380 0 0 {name=l139 lab=trim3}
C {lab_pin.sym} 20 3350 0 1 {name=l140 lab=x3_1}
C {lab_pin.sym} 20 3410 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l142 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 3425 0 0 0.2 0.2 {}
C {capa.sym} 400 3380 0 0 {name=Cw_x3_1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 3350 0 0 {name=l143 lab=x3_1}
C {lab_pin.sym} 400 3410 0 0 {name=l144 lab=vss}
C {capa.sym} 800 3380 0 0 {name=Cu3_2 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 3350 0 0 {name=l145 lab=t}
C {lab_pin.sym} 800 3410 0 0 {name=l146 lab=x3_2}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 3425 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 3380 0 0 {name=Ns3_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 3380 0 0 {name=l147 lab=trim3}
C {lab_pin.sym} 1220 3350 0 1 {name=l148 lab=x3_2}
C {lab_pin.sym} 1220 3410 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1220 3380 0 1 {name=l150 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 3425 0 0 0.2 0.2 {}
C {capa.sym} 0 3640 0 0 {name=Cw_x3_2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 3610 0 0 {name=l151 lab=x3_2}
C {lab_pin.sym} 0 3670 0 0 {name=l152 lab=vss}
C {capa.sym} 400 3640 0 0 {name=Cu3_3 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 3610 0 0 {name=l153 lab=t}
C {lab_pin.sym} 400 3670 0 0 {name=l154 lab=x3_3}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 3685 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 3640 0 0 {name=Ns3_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 3640 0 0 {name=l155 lab=trim3}
C {lab_pin.sym} 820 3610 0 1 {name=l156 lab=x3_3}
C {lab_pin.sym} 820 3670 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 820 3640 0 1 {name=l158 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 3685 0 0 0.2 0.2 {}
C {capa.sym} 1200 3640 0 0 {name=Cw_x3_3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 3610 0 0 {name=l159 lab=x3_3}
C {lab_pin.sym} 1200 3670 0 0 {name=l160 lab=vss}
C {capa.sym} 0 3900 0 0 {name=Cu3_4 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l161 lab=t}
C {lab_pin.sym} 0 3930 0 0 {name=l162 lab=x3_4}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 3945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 3900 0 0 {name=Ns3_4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 3900 0 0 {name=l163 lab=trim3}
C {lab_pin.sym} 420 3870 0 1 {name=l164 lab=x3_4}
C {lab_pin.sym} 420 3930 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 420 3900 0 1 {name=l166 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 3945 0 0 0.2 0.2 {}
C {capa.sym} 800 3900 0 0 {name=Cw_x3_4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 3870 0 0 {name=l167 lab=x3_4}
C {lab_pin.sym} 800 3930 0 0 {name=l168 lab=vss}
C {capa.sym} 1200 3900 0 0 {name=Cu3_5 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 3870 0 0 {name=l169 lab=t}
C {lab_pin.sym} 1200 3930 0 0 {name=l170 lab=x3_5}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 3945 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 4160 0 0 {name=Ns3_5 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 4160 0 0 {name=l171 lab=trim3}
C {lab_pin.sym} 20 4130 0 1 {name=l172 lab=x3_5}
C {lab_pin.sym} 20 4190 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l174 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 4205 0 0 0.2 0.2 {}
C {capa.sym} 400 4160 0 0 {name=Cw_x3_5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 4130 0 0 {name=l175 lab=x3_5}
C {lab_pin.sym} 400 4190 0 0 {name=l176 lab=vss}
C {capa.sym} 800 4160 0 0 {name=Cu3_6 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 4130 0 0 {name=l177 lab=t}
C {lab_pin.sym} 800 4190 0 0 {name=l178 lab=x3_6}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 4205 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 4160 0 0 {name=Ns3_6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 4160 0 0 {name=l179 lab=trim3}
C {lab_pin.sym} 1220 4130 0 1 {name=l180 lab=x3_6}
C {lab_pin.sym} 1220 4190 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1220 4160 0 1 {name=l182 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 4205 0 0 0.2 0.2 {}
C {capa.sym} 0 4420 0 0 {name=Cw_x3_6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 4390 0 0 {name=l183 lab=x3_6}
C {lab_pin.sym} 0 4450 0 0 {name=l184 lab=vss}
C {capa.sym} 400 4420 0 0 {name=Cu3_7 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 4390 0 0 {name=l185 lab=t}
C {lab_pin.sym} 400 4450 0 0 {name=l186 lab=x3_7}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 4465 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 4420 0 0 {name=Ns3_7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 4420 0 0 {name=l187 lab=trim3}
C {lab_pin.sym} 820 4390 0 1 {name=l188 lab=x3_7}
C {lab_pin.sym} 820 4450 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 820 4420 0 1 {name=l190 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 4465 0 0 0.2 0.2 {}
C {capa.sym} 1200 4420 0 0 {name=Cw_x3_7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 4390 0 0 {name=l191 lab=x3_7}
C {lab_pin.sym} 1200 4450 0 0 {name=l192 lab=vss}
C {capa.sym} 0 4680 0 0 {name=Cu2_0 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 4650 0 0 {name=l193 lab=t}
C {lab_pin.sym} 0 4710 0 0 {name=l194 lab=x2_0}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 4725 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 4680 0 0 {name=Ns2_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 4680 0 0 {name=l195 lab=trim2}
C {lab_pin.sym} 420 4650 0 1 {name=l196 lab=x2_0}
C {lab_pin.sym} 420 4710 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 420 4680 0 1 {name=l198 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 4725 0 0 0.2 0.2 {}
C {capa.sym} 800 4680 0 0 {name=Cw_x2_0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 4650 0 0 {name=l199 lab=x2_0}
C {lab_pin.sym} 800 4710 0 0 {name=l200 lab=vss}
C {capa.sym} 1200 4680 0 0 {name=Cu2_1 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 4650 0 0 {name=l201 lab=t}
C {lab_pin.sym} 1200 4710 0 0 {name=l202 lab=x2_1}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 4725 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 4940 0 0 {name=Ns2_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 4940 0 0 {name=l203 lab=trim2}
C {lab_pin.sym} 20 4910 0 1 {name=l204 lab=x2_1}
C {lab_pin.sym} 20 4970 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 4940 0 1 {name=l206 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 4985 0 0 0.2 0.2 {}
C {capa.sym} 400 4940 0 0 {name=Cw_x2_1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 4910 0 0 {name=l207 lab=x2_1}
C {lab_pin.sym} 400 4970 0 0 {name=l208 lab=vss}
C {capa.sym} 800 4940 0 0 {name=Cu2_2 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 4910 0 0 {name=l209 lab=t}
C {lab_pin.sym} 800 4970 0 0 {name=l210 lab=x2_2}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 4985 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 4940 0 0 {name=Ns2_2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 4940 0 0 {name=l211 lab=trim2}
C {lab_pin.sym} 1220 4910 0 1 {name=l212 lab=x2_2}
C {lab_pin.sym} 1220 4970 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 1220 4940 0 1 {name=l214 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 4985 0 0 0.2 0.2 {}
C {capa.sym} 0 5200 0 0 {name=Cw_x2_2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 5170 0 0 {name=l215 lab=x2_2}
C {lab_pin.sym} 0 5230 0 0 {name=l216 lab=vss}
C {capa.sym} 400 5200 0 0 {name=Cu2_3 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 400 5170 0 0 {name=l217 lab=t}
C {lab_pin.sym} 400 5230 0 0 {name=l218 lab=x2_3}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 340 5245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 5200 0 0 {name=Ns2_3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 780 5200 0 0 {name=l219 lab=trim2}
C {lab_pin.sym} 820 5170 0 1 {name=l220 lab=x2_3}
C {lab_pin.sym} 820 5230 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 820 5200 0 1 {name=l222 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 740 5245 0 0 0.2 0.2 {}
C {capa.sym} 1200 5200 0 0 {name=Cw_x2_3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 5170 0 0 {name=l223 lab=x2_3}
C {lab_pin.sym} 1200 5230 0 0 {name=l224 lab=vss}
C {capa.sym} 0 5460 0 0 {name=Cu1_0 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 0 5430 0 0 {name=l225 lab=t}
C {lab_pin.sym} 0 5490 0 0 {name=l226 lab=x1_0}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} -60 5505 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 5460 0 0 {name=Ns1_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 5460 0 0 {name=l227 lab=trim1}
C {lab_pin.sym} 420 5430 0 1 {name=l228 lab=x1_0}
C {lab_pin.sym} 420 5490 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 420 5460 0 1 {name=l230 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 340 5505 0 0 0.2 0.2 {}
C {capa.sym} 800 5460 0 0 {name=Cw_x1_0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 5430 0 0 {name=l231 lab=x1_0}
C {lab_pin.sym} 800 5490 0 0 {name=l232 lab=vss}
C {capa.sym} 1200 5460 0 0 {name=Cu1_1 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 1200 5430 0 0 {name=l233 lab=t}
C {lab_pin.sym} 1200 5490 0 0 {name=l234 lab=x1_1}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 1140 5505 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 5720 0 0 {name=Ns1_1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 5720 0 0 {name=l235 lab=trim1}
C {lab_pin.sym} 20 5690 0 1 {name=l236 lab=x1_1}
C {lab_pin.sym} 20 5750 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 20 5720 0 1 {name=l238 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} -60 5765 0 0 0.2 0.2 {}
C {capa.sym} 400 5720 0 0 {name=Cw_x1_1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 5690 0 0 {name=l239 lab=x1_1}
C {lab_pin.sym} 400 5750 0 0 {name=l240 lab=vss}
C {capa.sym} 800 5720 0 0 {name=Cu0_0 value="\{0.78e-15*cscale\}" m=1}
C {lab_pin.sym} 800 5690 0 0 {name=l241 lab=t}
C {lab_pin.sym} 800 5750 0 0 {name=l242 lab=x0_0}
T {unit: 5.6 ps step at ff, 13.4 ps at ss} 740 5765 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 5720 0 0 {name=Ns0_0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 5720 0 0 {name=l243 lab=trim0}
C {lab_pin.sym} 1220 5690 0 1 {name=l244 lab=x0_0}
C {lab_pin.sym} 1220 5750 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1220 5720 0 1 {name=l246 lab=vss}
T {1 fin: unit RC under 10 ps, short against the ramp} 1140 5765 0 0 0.2 0.2 {}
C {capa.sym} 0 5980 0 0 {name=Cw_x0_0 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 5950 0 0 {name=l247 lab=x0_0}
C {lab_pin.sym} 0 6010 0 0 {name=l248 lab=vss}
