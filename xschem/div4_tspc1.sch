v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first TSPC divide-by-2 stage, output preset while held} -300 -380 0 0 0.4 0.4 {}
N -300 -260 20 -260 {lab=vdd}
N 20 -260 110 -260 {lab=vdd}
N 110 -260 760 -260 {lab=vdd}
N 760 -260 850 -260 {lab=vdd}
N 850 -260 1480 -260 {lab=vdd}
N 1480 -260 1570 -260 {lab=vdd}
N 1570 -260 2220 -260 {lab=vdd}
N 2220 -260 2310 -260 {lab=vdd}
N -300 260 20 260 {lab=vss}
N 20 260 110 260 {lab=vss}
N 110 260 760 260 {lab=vss}
N 760 260 850 260 {lab=vss}
N 850 260 1480 260 {lab=vss}
N 1480 260 1570 260 {lab=vss}
N 1570 260 2220 260 {lab=vss}
N 2220 260 2310 260 {lab=vss}
N 20 -260 20 -150 {lab=vdd}
N 20 -90 20 -60 {lab=stack1}
N 20 -60 20 -30 {lab=stack1}
N 20 30 20 60 {lab=node1}
N 20 60 20 90 {lab=node1}
N 20 150 20 260 {lab=vss}
N 20 -120 110 -120 {lab=vdd}
N 20 0 110 0 {lab=vdd}
N 110 -260 110 -120 {lab=vdd}
N 110 -120 110 0 {lab=vdd}
N 20 120 110 120 {lab=vss}
N 110 120 110 260 {lab=vss}
N -100 -160 -100 -120 {lab=q}
N -100 -120 -100 120 {lab=q}
N -100 -120 -20 -120 {lab=q}
N -100 120 -20 120 {lab=q}
N -300 0 -20 0 {lab=ck}
N 20 -60 170 -60 {lab=stack1}
N 20 60 170 60 {lab=node1}
N 170 60 680 60 {lab=node1}
N 680 60 680 0 {lab=node1}
N 680 0 720 0 {lab=node1}
N 760 -260 760 -150 {lab=vdd}
N 760 -90 760 -60 {lab=node2}
N 760 -60 760 -30 {lab=node2}
N 760 30 760 60 {lab=stack2}
N 760 60 760 90 {lab=stack2}
N 760 150 760 260 {lab=vss}
N 760 -120 850 -120 {lab=vdd}
N 850 -260 850 -120 {lab=vdd}
N 760 0 850 0 {lab=vss}
N 760 120 850 120 {lab=vss}
N 850 0 850 120 {lab=vss}
N 850 120 850 260 {lab=vss}
N 640 -160 640 -120 {lab=ck}
N 640 -120 640 120 {lab=ck}
N 640 -120 720 -120 {lab=ck}
N 640 120 720 120 {lab=ck}
N 760 -60 910 -60 {lab=node2}
N 910 -60 1360 -60 {lab=node2}
N 760 60 910 60 {lab=stack2}
N 1480 -260 1480 -150 {lab=vdd}
N 1480 -90 1480 -60 {lab=q}
N 1480 -60 1480 -30 {lab=q}
N 1480 30 1480 60 {lab=stack3}
N 1480 60 1480 90 {lab=stack3}
N 1480 150 1480 260 {lab=vss}
N 1480 -120 1570 -120 {lab=vdd}
N 1570 -260 1570 -120 {lab=vdd}
N 1480 0 1570 0 {lab=vss}
N 1480 120 1570 120 {lab=vss}
N 1570 0 1570 120 {lab=vss}
N 1570 120 1570 260 {lab=vss}
N 1360 -120 1360 -60 {lab=node2}
N 1360 -60 1360 120 {lab=node2}
N 1360 -120 1440 -120 {lab=node2}
N 1360 120 1440 120 {lab=node2}
N 1480 -60 1630 -60 {lab=q}
N 1630 -60 2060 -60 {lab=q}
N 2060 -60 2060 0 {lab=q}
N 2060 0 2220 0 {lab=q}
N 1480 60 1630 60 {lab=stack3}
N 2220 -260 2220 -210 {lab=vdd}
N 2220 -150 2220 -120 {lab=stack4}
N 2220 -120 2220 -90 {lab=stack4}
N 2220 -30 2220 0 {lab=q}
N 2220 0 2220 30 {lab=q}
N 2220 90 2220 120 {lab=stack5}
N 2220 120 2220 150 {lab=stack5}
N 2220 210 2220 260 {lab=vss}
N 2220 -180 2310 -180 {lab=vdd}
N 2220 -60 2310 -60 {lab=vdd}
N 2310 -260 2310 -180 {lab=vdd}
N 2310 -180 2310 -60 {lab=vdd}
N 2220 60 2310 60 {lab=vss}
N 2220 180 2310 180 {lab=vss}
N 2310 60 2310 180 {lab=vss}
N 2310 180 2310 260 {lab=vss}
N 2100 -220 2100 -180 {lab=preset_n}
N 2100 -180 2100 180 {lab=preset_n}
N 2100 -180 2180 -180 {lab=preset_n}
N 2100 180 2180 180 {lab=preset_n}
N 2220 -120 2370 -120 {lab=stack4}
N 2220 120 2370 120 {lab=stack5}
N 2220 0 2760 0 {lab=q}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ck}
C {ipin.sym} -300 80 0 0 {name=p2 lab=rel}
C {ipin.sym} -300 120 0 0 {name=p3 lab=hold}
C {ipin.sym} -300 160 0 0 {name=p4 lab=preset_n}
C {opin.sym} 2760 0 0 0 {name=p5 lab=q}
C {iopin.sym} -300 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 260 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -100 -160 0 0 {name=l1 lab=q}
C {asap7/pfet.sym} 0 -120 2 1 {name=Np1 model=pmos_lvt nfin=2 de=0}
T {2 fins: series pair with Np2, charges node1 as fast as Nn1 clears it} 280 -130 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 2 1 {name=Np2 model=pmos_lvt nfin=2 se=0}
T {2 fins: same as Np1 in the series pair} 280 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 120 0 0 {name=Nn1 model=nmos_lvt nfin=2}
T {2 fins: clears node1 soon after q rises} 280 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=stack1}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=node1}
C {capa.sym} 170 -30 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 170 0 0 0 {name=l4 lab=vss}
C {capa.sym} 170 90 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 170 120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 640 -160 0 0 {name=l6 lab=ck}
C {asap7/pfet.sym} 740 -120 2 1 {name=Np3 model=pmos_lvt nfin=2}
T {2 fins: precharges node2 within half a 12 GHz period} 1020 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 0 0 0 {name=Nn2 model=nmos_lvt nfin=2 se=0}
T {2 fins: discharges node2, first part of the ck-to-q delay} 1020 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 120 0 0 {name=Nn3 model=nmos_lvt nfin=2 de=0}
T {2 fins: clock foot of Nn2, same size} 1020 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -60 0 1 {name=l7 lab=node2}
C {lab_pin.sym} 760 60 0 1 {name=l8 lab=stack2}
C {capa.sym} 910 -30 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 910 0 0 0 {name=l9 lab=vss}
C {capa.sym} 910 90 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 910 120 0 0 {name=l10 lab=vss}
C {asap7/pfet.sym} 1460 -120 2 1 {name=Np4 model=pmos_lvt nfin=3}
T {3 fins: drives q into 6 fins of second-stage clock gates} 1740 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1460 0 0 0 {name=Nn4 model=nmos_lvt nfin=3 se=0}
C {lab_pin.sym} 1440 0 0 0 {name=l11 lab=ck}
T {3 fins: series pair with Nn5, falls as fast as Np4 rises} 1740 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1460 120 0 0 {name=Nn5 model=nmos_lvt nfin=3 de=0}
T {3 fins: same as Nn4 in the series pair} 1740 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 60 0 1 {name=l12 lab=stack3}
C {capa.sym} 1630 -30 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1630 0 0 0 {name=l13 lab=vss}
C {capa.sym} 1630 90 0 0 {name=Cw6 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1630 120 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2100 -220 0 0 {name=l15 lab=preset_n}
C {asap7/pfet.sym} 2200 -180 2 1 {name=Np5 model=pmos_lvt nfin=1 de=0}
T {1 fin: static preset, only leakage to beat} 2480 -190 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 2200 -60 2 1 {name=Np6 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2180 -60 0 0 {name=l16 lab=rel}
T {1 fin: off while running, least load on q} 2480 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 60 0 0 {name=Nn6 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 2180 60 0 0 {name=l17 lab=hold}
T {1 fin: off while running, least load on q} 2480 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 2200 180 0 0 {name=Nn7 model=nmos_lvt nfin=1 de=0}
T {1 fin: static preset, only leakage to beat} 2480 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -120 0 1 {name=l18 lab=stack4}
C {lab_pin.sym} 2220 120 0 1 {name=l19 lab=stack5}
C {capa.sym} 2370 -90 0 0 {name=Cw7 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2370 -60 0 0 {name=l20 lab=vss}
C {capa.sym} 2370 150 0 0 {name=Cw8 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 2370 180 0 0 {name=l21 lab=vss}
