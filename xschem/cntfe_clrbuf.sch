v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clear driver of the Johnson counter} -200 -700 0 0 0.3 0.3 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=clr}
C {opin.sym} -200 -240 0 0 {name=p2 lab=clrb}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Ncp model=pmos_lvt nfin=2}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=clr}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=clrb}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {2 fins: drives 24 clear inputs within a ck4 half period} 290 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Ncn model=nmos_lvt nfin=2}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=clr}
C {lab_pin.sym} 220 90 0 1 {name=l6 lab=clrb}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {2 fins: equal to the pull-up} 290 100 0 0 0.15 0.15 {}
C {capa.sym} 940 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 940 -230 0 0 {name=l9 lab=clrb}
C {lab_pin.sym} 940 -170 0 0 {name=l10 lab=vss}
