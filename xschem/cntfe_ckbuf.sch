v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffer of the Johnson counter} -200 -700 0 0 0.3 0.3 {}
T {keeps the eight flip-flops off the ck4 net that div4 drives} -200 -640 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=ck4}
C {opin.sym} -200 -240 0 0 {name=p2 lab=cki}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Nap model=pmos_lvt nfin=2}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=ck4}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the shared ck4 net} 290 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Nan model=nmos_lvt nfin=2}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=ck4}
C {lab_pin.sym} 220 90 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} 220 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 120 0 1 {name=l8 lab=vss}
T {2 fins: equal to the pull-up} 290 100 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 840 -120 0 0 {name=Nbp model=pmos_lvt nfin=6}
C {lab_pin.sym} 820 -120 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 860 -150 0 1 {name=l10 lab=cki}
C {lab_pin.sym} 860 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 860 -120 0 1 {name=l12 lab=vdd}
T {6 fins: 40 fins of clock gate in eight stages, 15 ps edges at ss} 930 -140 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 840 120 0 0 {name=Nbn model=nmos_lvt nfin=6}
C {lab_pin.sym} 820 120 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} 860 90 0 1 {name=l14 lab=cki}
C {lab_pin.sym} 860 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 860 120 0 1 {name=l16 lab=vss}
T {6 fins: equal to the pull-up} 930 100 0 0 0.15 0.15 {}
C {capa.sym} 1580 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1580 -230 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 1580 -170 0 0 {name=l18 lab=vss}
C {capa.sym} 1700 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=l19 lab=cki}
C {lab_pin.sym} 1700 -170 0 0 {name=l20 lab=vss}
