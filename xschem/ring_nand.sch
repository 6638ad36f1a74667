v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage: NAND whose b input holds the ring} -160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=b}
C {opin.sym} -300 -80 0 0 {name=p3 lab=y}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -600 0 0 {name=Npa1 model=pmos_slvt nfin=54 se=0}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=y}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {54 fins, two in series: longer channel for flicker; the size sets the top frequency at ss} 60 -560 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 -400 0 0 {name=Npa2 model=pmos_slvt nfin=54 de=0}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=a}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vdd}
T {54 fins, two in series: a third would halve the tuning range left for the banks} 60 -360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 600 -600 0 0 {name=Npb model=pmos_slvt nfin=2}
C {lab_pin.sym} 580 -600 0 0 {name=l13 lab=b}
C {lab_pin.sym} 620 -630 0 1 {name=l14 lab=y}
C {lab_pin.sym} 620 -570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
T {2 fins: holds node1 high in standby, little drain load} 660 -560 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nnb model=nmos_slvt nfin=54 se=0}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=b}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=y}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {54 fins: b input at the top of the three-device pull-down} 60 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 400 0 0 {name=Nna1 model=nmos_slvt nfin=54 se=0 de=0}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=a}
C {lab_pin.sym} 20 370 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=n2}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
T {54 fins, two in series under b: three n in series fall as fast as two p rise} 60 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 600 0 0 {name=Nna2 model=nmos_slvt nfin=54 de=0}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=a}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=vss}
T {54 fins, two in series under b: three n in series fall as fast as two p rise} 60 640 0 0 0.15 0.15 {}
C {capa.sym} 1200 -400 0 0 {name=C1 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1200 -370 0 0 {name=l30 lab=vss}
C {capa.sym} 1500 -400 0 0 {name=C2 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l31 lab=p1}
C {lab_pin.sym} 1500 -370 0 0 {name=l32 lab=vss}
C {capa.sym} 2100 -400 0 0 {name=C4 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 2100 -370 0 0 {name=l36 lab=vss}
C {capa.sym} 2400 -400 0 0 {name=C5 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 2400 -430 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 2400 -370 0 0 {name=l38 lab=vss}
