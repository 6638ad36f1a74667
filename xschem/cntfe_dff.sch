v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop with asynchronous clear} -240 -260 0 0 0.3 0.3 {}
T {clr holds y low, so q is low whether ck runs or rests} -240 -220 0 0 0.2 0.2 {}
T {qb is dynamic while ck is low and clr is low} -240 -190 0 0 0.2 0.2 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=ck}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=d}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=clr}
C {opin.sym} -240 -40 0 0 {name=p4 lab=q}
C {opin.sym} -240 0 0 0 {name=p5 lab=qb}
C {iopin.sym} -240 40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -240 80 0 0 {name=p7 lab=vss}
T {1 fin: x follows d while ck is low} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Np1 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=d}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=x_s}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {1 fin: same as Np1 in the series pair} 740 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 -120 0 0 {name=Np2 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=x}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=x_s}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vdd}
T {1 fin: x follows d while ck is low} 1260 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 -120 0 0 {name=Nn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=d}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 lab=x}
C {lab_pin.sym} 1220 -90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=vss}
T {1 fin: stops the precharge while clr is high} 1780 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 -120 0 0 {name=Np3 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1700 -120 0 0 {name=l13 lab=clr}
C {lab_pin.sym} 1740 -150 0 1 {name=l14 lab=y_s}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1740 -120 0 1 {name=l16 lab=vdd}
T {1 fin: precharges y within half a 3.75 GHz period} 220 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 80 0 0 {name=Np4 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 140 80 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 180 50 0 1 {name=l18 lab=y}
C {lab_pin.sym} 180 110 0 1 {name=l19 lab=y_s}
C {lab_pin.sym} 180 80 0 1 {name=l20 lab=vdd}
T {2 fins: y falls before qb can dip, q stays within 30 mV of its rail} 740 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 80 0 0 {name=Nn2 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=x}
C {lab_pin.sym} 700 50 0 1 {name=l22 lab=y}
C {lab_pin.sym} 700 110 0 1 {name=l23 lab=y_n}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vss}
T {2 fins: clock foot of Nn2, same size} 1260 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 80 0 0 {name=Nn3 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 1180 80 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 1220 50 0 1 {name=l26 lab=y_n}
C {lab_pin.sym} 1220 110 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 80 0 1 {name=l28 lab=vss}
T {1 fin: holds y low while clr is high, Np3 is off} 1780 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 80 0 0 {name=Nn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 80 0 0 {name=l29 lab=clr}
C {lab_pin.sym} 1740 50 0 1 {name=l30 lab=y}
C {lab_pin.sym} 1740 110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1740 80 0 1 {name=l32 lab=vss}
T {1 fin: qb rises once y falls, clears q} 220 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 280 0 0 {name=Np5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 280 0 0 {name=l33 lab=y}
C {lab_pin.sym} 180 250 0 1 {name=l34 lab=qb}
C {lab_pin.sym} 180 310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 180 280 0 1 {name=l36 lab=vdd}
T {1 fin: series pair with Nn6, half the strength of Nn2} 740 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 280 0 0 {name=Nn5 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 660 280 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 700 250 0 1 {name=l38 lab=qb}
C {lab_pin.sym} 700 310 0 1 {name=l39 lab=qb_n}
C {lab_pin.sym} 700 280 0 1 {name=l40 lab=vss}
T {1 fin: same as Nn5 in the series pair} 1260 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 280 0 0 {name=Nn6 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 280 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=qb_n}
C {lab_pin.sym} 1220 310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=vss}
T {1 fin: drives the next stage and one logic input} 1780 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1720 280 0 0 {name=Np6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1700 280 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1740 250 0 1 {name=l46 lab=q}
C {lab_pin.sym} 1740 310 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1740 280 0 1 {name=l48 lab=vdd}
T {1 fin: drives the next stage and one logic input} 220 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 480 0 0 {name=Nn7 model=nmos_lvt nfin=1}
C {lab_pin.sym} 140 480 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 180 450 0 1 {name=l50 lab=q}
C {lab_pin.sym} 180 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 180 480 0 1 {name=l52 lab=vss}
C {capa.sym} 160 740 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 710 0 0 {name=l53 lab=x_s}
C {lab_pin.sym} 160 770 0 0 {name=l54 lab=vss}
C {capa.sym} 280 740 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 710 0 0 {name=l55 lab=x}
C {lab_pin.sym} 280 770 0 0 {name=l56 lab=vss}
C {capa.sym} 400 740 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 710 0 0 {name=l57 lab=y_s}
C {lab_pin.sym} 400 770 0 0 {name=l58 lab=vss}
C {capa.sym} 520 740 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 710 0 0 {name=l59 lab=y}
C {lab_pin.sym} 520 770 0 0 {name=l60 lab=vss}
C {capa.sym} 640 740 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 710 0 0 {name=l61 lab=y_n}
C {lab_pin.sym} 640 770 0 0 {name=l62 lab=vss}
C {capa.sym} 760 740 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 710 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 760 770 0 0 {name=l64 lab=vss}
C {capa.sym} 880 740 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 710 0 0 {name=l65 lab=qb_n}
C {lab_pin.sym} 880 770 0 0 {name=l66 lab=vss}
C {capa.sym} 1000 740 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1000 710 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1000 770 0 0 {name=l68 lab=vss}
