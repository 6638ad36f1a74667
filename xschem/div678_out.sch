v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first-edge gate and output driver of the 6/7/8 counter} -200 -700 0 0 0.3 0.3 {}
T {armed is cleared while rel is low and set once q2 is low after release,} -200 -640 0 0 0.2 0.2 {}
T {so a held state with q2 set gives no div edge until q2 has wrapped} -200 -610 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=rel}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=q2}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=q2b}
C {opin.sym} -200 -160 0 0 {name=p4 lab=div}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Nsp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=rel}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=armsetb}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 290 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -260 0 0 {name=Nsp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -260 0 0 {name=l5 lab=q2b}
C {lab_pin.sym} 220 -290 0 1 {name=l6 lab=armsetb}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l8 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 290 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Nsn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 180 120 0 0 {name=l9 lab=q2b}
C {lab_pin.sym} 220 90 0 1 {name=l10 lab=armsetb}
C {lab_pin.sym} 220 150 0 1 {name=l11 lab=s_s1}
C {lab_pin.sym} 220 120 0 1 {name=l12 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 290 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 260 0 0 {name=Nsn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 180 260 0 0 {name=l13 lab=rel}
C {lab_pin.sym} 220 230 0 1 {name=l14 lab=s_s1}
C {lab_pin.sym} 220 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l16 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 290 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -120 0 0 {name=Nap2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -120 0 0 {name=l17 lab=armb}
C {lab_pin.sym} 860 -150 0 1 {name=l18 lab=armed}
C {lab_pin.sym} 860 -90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l20 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 930 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -260 0 0 {name=Nap1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 -260 0 0 {name=l21 lab=armsetb}
C {lab_pin.sym} 860 -290 0 1 {name=l22 lab=armed}
C {lab_pin.sym} 860 -230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 860 -260 0 1 {name=l24 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 930 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 120 0 0 {name=Nan1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 820 120 0 0 {name=l25 lab=armsetb}
C {lab_pin.sym} 860 90 0 1 {name=l26 lab=armed}
C {lab_pin.sym} 860 150 0 1 {name=l27 lab=a_s1}
C {lab_pin.sym} 860 120 0 1 {name=l28 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 930 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 260 0 0 {name=Nan2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 820 260 0 0 {name=l29 lab=armb}
C {lab_pin.sym} 860 230 0 1 {name=l30 lab=a_s1}
C {lab_pin.sym} 860 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l32 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 930 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -120 0 0 {name=Nbp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -120 0 0 {name=l33 lab=rel}
C {lab_pin.sym} 1500 -150 0 1 {name=l34 lab=armb}
C {lab_pin.sym} 1500 -90 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1500 -120 0 1 {name=l36 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 1570 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1480 -260 0 0 {name=Nbp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1460 -260 0 0 {name=l37 lab=armed}
C {lab_pin.sym} 1500 -290 0 1 {name=l38 lab=armb}
C {lab_pin.sym} 1500 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1500 -260 0 1 {name=l40 lab=vdd}
T {1 fin: arming latch moves half a cycle before q2 rises} 1570 -280 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 120 0 0 {name=Nbn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1460 120 0 0 {name=l41 lab=armed}
C {lab_pin.sym} 1500 90 0 1 {name=l42 lab=armb}
C {lab_pin.sym} 1500 150 0 1 {name=l43 lab=b_s1}
C {lab_pin.sym} 1500 120 0 1 {name=l44 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 1570 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1480 260 0 0 {name=Nbn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1460 260 0 0 {name=l45 lab=rel}
C {lab_pin.sym} 1500 230 0 1 {name=l46 lab=b_s1}
C {lab_pin.sym} 1500 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1500 260 0 1 {name=l48 lab=vss}
T {1 fin: arming latch moves half a cycle before q2 rises} 1570 240 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -120 0 0 {name=Ngp3 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2100 -120 0 0 {name=l49 lab=rel}
C {lab_pin.sym} 2140 -150 0 1 {name=l50 lab=divb}
C {lab_pin.sym} 2140 -90 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2140 -120 0 1 {name=l52 lab=vdd}
T {2 fins: drives the 4-fin output stage} 2210 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -260 0 0 {name=Ngp2 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2100 -260 0 0 {name=l53 lab=armed}
C {lab_pin.sym} 2140 -290 0 1 {name=l54 lab=divb}
C {lab_pin.sym} 2140 -230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2140 -260 0 1 {name=l56 lab=vdd}
T {2 fins: drives the 4-fin output stage} 2210 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2120 -400 0 0 {name=Ngp1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 2100 -400 0 0 {name=l57 lab=q2}
C {lab_pin.sym} 2140 -430 0 1 {name=l58 lab=divb}
C {lab_pin.sym} 2140 -370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2140 -400 0 1 {name=l60 lab=vdd}
T {2 fins: drives the 4-fin output stage} 2210 -420 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 120 0 0 {name=Ngn1 model=nmos_lvt nfin=3 se=0}
C {lab_pin.sym} 2100 120 0 0 {name=l61 lab=q2}
C {lab_pin.sym} 2140 90 0 1 {name=l62 lab=divb}
C {lab_pin.sym} 2140 150 0 1 {name=l63 lab=g_s1}
C {lab_pin.sym} 2140 120 0 1 {name=l64 lab=vss}
T {3 fins: three-high stack, fast fall on the counted edge} 2210 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 260 0 0 {name=Ngn2 model=nmos_lvt nfin=3 se=0 de=0}
C {lab_pin.sym} 2100 260 0 0 {name=l65 lab=armed}
C {lab_pin.sym} 2140 230 0 1 {name=l66 lab=g_s1}
C {lab_pin.sym} 2140 290 0 1 {name=l67 lab=g_s2}
C {lab_pin.sym} 2140 260 0 1 {name=l68 lab=vss}
T {3 fins: three-high stack, fast fall on the counted edge} 2210 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2120 400 0 0 {name=Ngn3 model=nmos_lvt nfin=3 de=0}
C {lab_pin.sym} 2100 400 0 0 {name=l69 lab=rel}
C {lab_pin.sym} 2140 370 0 1 {name=l70 lab=g_s2}
C {lab_pin.sym} 2140 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2140 400 0 1 {name=l72 lab=vss}
T {3 fins: three-high stack, fast fall on the counted edge} 2210 380 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2760 -120 0 0 {name=Nop model=pmos_lvt nfin=4}
C {lab_pin.sym} 2740 -120 0 0 {name=l73 lab=divb}
C {lab_pin.sym} 2780 -150 0 1 {name=l74 lab=div}
C {lab_pin.sym} 2780 -90 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2780 -120 0 1 {name=l76 lab=vdd}
T {4 fins: 10-90 % edge under 15 ps into the detector input} 2850 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 2760 120 0 0 {name=Non model=nmos_lvt nfin=4}
C {lab_pin.sym} 2740 120 0 0 {name=l77 lab=divb}
C {lab_pin.sym} 2780 90 0 1 {name=l78 lab=div}
C {lab_pin.sym} 2780 150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2780 120 0 1 {name=l80 lab=vss}
T {4 fins: equal to the pull-up, clean fall} 2850 100 0 0 0.15 0.15 {}
C {capa.sym} 3500 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3500 -230 0 0 {name=l81 lab=armsetb}
C {lab_pin.sym} 3500 -170 0 0 {name=l82 lab=vss}
C {capa.sym} 3620 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3620 -230 0 0 {name=l83 lab=s_s1}
C {lab_pin.sym} 3620 -170 0 0 {name=l84 lab=vss}
C {capa.sym} 3740 -200 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3740 -230 0 0 {name=l85 lab=armed}
C {lab_pin.sym} 3740 -170 0 0 {name=l86 lab=vss}
C {capa.sym} 3860 -200 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3860 -230 0 0 {name=l87 lab=a_s1}
C {lab_pin.sym} 3860 -170 0 0 {name=l88 lab=vss}
C {capa.sym} 3980 -200 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3980 -230 0 0 {name=l89 lab=armb}
C {lab_pin.sym} 3980 -170 0 0 {name=l90 lab=vss}
C {capa.sym} 4100 -200 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4100 -230 0 0 {name=l91 lab=b_s1}
C {lab_pin.sym} 4100 -170 0 0 {name=l92 lab=vss}
C {capa.sym} 4220 -200 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4220 -230 0 0 {name=l93 lab=divb}
C {lab_pin.sym} 4220 -170 0 0 {name=l94 lab=vss}
C {capa.sym} 4340 -200 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 4340 -230 0 0 {name=l95 lab=g_s1}
C {lab_pin.sym} 4340 -170 0 0 {name=l96 lab=vss}
C {capa.sym} 3500 -40 0 0 {name=Cw9 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3500 -70 0 0 {name=l97 lab=g_s2}
C {lab_pin.sym} 3500 -10 0 0 {name=l98 lab=vss}
C {capa.sym} 3620 -40 0 0 {name=Cw10 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 3620 -70 0 0 {name=l99 lab=div}
C {lab_pin.sym} 3620 -10 0 0 {name=l100 lab=vss}
