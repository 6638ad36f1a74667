v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start mask and output driver} -240 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 -160 0 0 {name=p1 lab=in}
C {ipin.sym} -240 -120 0 0 {name=p2 lab=hold}
C {opin.sym} -240 -80 0 0 {name=p3 lab=out}
C {iopin.sym} -240 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -240 0 0 0 {name=p5 lab=vss}
T {2 fins: sets the mask 22 ps after rel at ss} 220 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 -120 0 0 {name=Np1 model=pmos_lvt nfin=2}
C {lab_pin.sym} 140 -120 0 0 {name=l1 lab=hold}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=stack1}
C {lab_pin.sym} 180 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l4 lab=vdd}
T {1 fin: least load on in} 740 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 -120 0 0 {name=Np2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 -120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 700 -150 0 1 {name=l6 lab=mask}
C {lab_pin.sym} 700 -90 0 1 {name=l7 lab=stack1}
C {lab_pin.sym} 700 -120 0 1 {name=l8 lab=vdd}
T {1 fin: keeps the mask set until standby} 1260 -84 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 -120 0 0 {name=Np3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 -120 0 0 {name=l9 lab=mask_n}
C {lab_pin.sym} 1220 -150 0 1 {name=l10 lab=mask}
C {lab_pin.sym} 1220 -90 0 1 {name=l11 lab=stack1}
C {lab_pin.sym} 1220 -120 0 1 {name=l12 lab=vdd}
T {1 fin: clears the mask in standby, static} 1780 -84 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 -120 0 0 {name=Nn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 -120 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 1740 -150 0 1 {name=l14 lab=mask}
C {lab_pin.sym} 1740 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1740 -120 0 1 {name=l16 lab=vss}
T {1 fin: keeps the mask clear while in is still high} 220 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 160 80 0 0 {name=Nn2 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 140 80 0 0 {name=l17 lab=in}
C {lab_pin.sym} 180 50 0 1 {name=l18 lab=mask}
C {lab_pin.sym} 180 110 0 1 {name=l19 lab=stack2}
C {lab_pin.sym} 180 80 0 1 {name=l20 lab=vss}
T {1 fin: same as Nn2 in the series pair} 740 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 80 0 0 {name=Nn3 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 660 80 0 0 {name=l21 lab=mask_n}
C {lab_pin.sym} 700 50 0 1 {name=l22 lab=stack2}
C {lab_pin.sym} 700 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 700 80 0 1 {name=l24 lab=vss}
T {1 fin: mask feedback, static once set} 1260 116 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1200 80 0 0 {name=Np4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 80 0 0 {name=l25 lab=mask}
C {lab_pin.sym} 1220 50 0 1 {name=l26 lab=mask_n}
C {lab_pin.sym} 1220 110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1220 80 0 1 {name=l28 lab=vdd}
T {1 fin: mask feedback, static once set} 1780 116 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 80 0 0 {name=Nn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1700 80 0 0 {name=l29 lab=mask}
C {lab_pin.sym} 1740 50 0 1 {name=l30 lab=mask_n}
C {lab_pin.sym} 1740 110 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1740 80 0 1 {name=l32 lab=vss}
T {1 fin: nand rises as fast as Nn5 and Nn6 pull it down} 220 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 280 0 0 {name=Np5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 140 280 0 0 {name=l33 lab=in}
C {lab_pin.sym} 180 250 0 1 {name=l34 lab=nand}
C {lab_pin.sym} 180 310 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 180 280 0 1 {name=l36 lab=vdd}
T {1 fin: holds nand high while masked} 740 316 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 680 280 0 0 {name=Np6 model=pmos_lvt nfin=1}
C {lab_pin.sym} 660 280 0 0 {name=l37 lab=mask}
C {lab_pin.sym} 700 250 0 1 {name=l38 lab=nand}
C {lab_pin.sym} 700 310 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 700 280 0 1 {name=l40 lab=vdd}
T {2 fins: series pair with Nn6, in on top for speed} 1260 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1200 280 0 0 {name=Nn5 model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 1180 280 0 0 {name=l41 lab=in}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=nand}
C {lab_pin.sym} 1220 310 0 1 {name=l43 lab=stack3}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=vss}
T {2 fins: same as Nn5 in the series pair} 1780 316 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1720 280 0 0 {name=Nn6 model=nmos_lvt nfin=2 de=0}
C {lab_pin.sym} 1700 280 0 0 {name=l45 lab=mask}
C {lab_pin.sym} 1740 250 0 1 {name=l46 lab=stack3}
C {lab_pin.sym} 1740 310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1740 280 0 1 {name=l48 lab=vss}
T {4 fins: 9 ps rise at tt into two 4-fin inputs} 220 516 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 160 480 0 0 {name=Np7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 140 480 0 0 {name=l49 lab=nand}
C {lab_pin.sym} 180 450 0 1 {name=l50 lab=out}
C {lab_pin.sym} 180 510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 180 480 0 1 {name=l52 lab=vdd}
T {3 fins: 10 ps fall at tt, duty within 1 % of 50 %} 740 516 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 680 480 0 0 {name=Nn7 model=nmos_lvt nfin=3}
C {lab_pin.sym} 660 480 0 0 {name=l53 lab=nand}
C {lab_pin.sym} 700 450 0 1 {name=l54 lab=out}
C {lab_pin.sym} 700 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 700 480 0 1 {name=l56 lab=vss}
C {capa.sym} 160 740 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 160 710 0 0 {name=l57 lab=out}
C {lab_pin.sym} 160 770 0 0 {name=l58 lab=vss}
C {capa.sym} 280 740 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 280 710 0 0 {name=l59 lab=mask}
C {lab_pin.sym} 280 770 0 0 {name=l60 lab=vss}
C {capa.sym} 400 740 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 710 0 0 {name=l61 lab=mask_n}
C {lab_pin.sym} 400 770 0 0 {name=l62 lab=vss}
C {capa.sym} 520 740 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 520 710 0 0 {name=l63 lab=nand}
C {lab_pin.sym} 520 770 0 0 {name=l64 lab=vss}
C {capa.sym} 640 740 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 640 710 0 0 {name=l65 lab=stack1}
C {lab_pin.sym} 640 770 0 0 {name=l66 lab=vss}
C {capa.sym} 760 740 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 760 710 0 0 {name=l67 lab=stack2}
C {lab_pin.sym} 760 770 0 0 {name=l68 lab=vss}
C {capa.sym} 880 740 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 880 710 0 0 {name=l69 lab=stack3}
C {lab_pin.sym} 880 770 0 0 {name=l70 lab=vss}
