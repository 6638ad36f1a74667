v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring stage: NAND whose b input holds the ring} -280 -520 0 0 0.4 0.4 {}
N -280 -420 20 -420 {lab=vdd}
N 20 -420 110 -420 {lab=vdd}
N 110 -420 980 -420 {lab=vdd}
N 980 -420 1070 -420 {lab=vdd}
N 20 -420 20 -370 {lab=vdd}
N 20 -340 110 -340 {lab=vdd}
N 20 -220 110 -220 {lab=vdd}
N 110 -420 110 -340 {lab=vdd}
N 110 -340 110 -220 {lab=vdd}
N 980 -420 980 -370 {lab=vdd}
N 980 -340 1070 -340 {lab=vdd}
N 1070 -420 1070 -340 {lab=vdd}
N 20 -310 20 -280 {lab=p1}
N 20 -280 20 -250 {lab=p1}
N 20 -280 700 -280 {lab=p1}
N 20 -190 20 -150 {lab=y}
N 20 -150 20 -110 {lab=y}
N 20 -150 700 -150 {lab=y}
N 700 -150 980 -150 {lab=y}
N 980 -150 1080 -150 {lab=y}
N 980 -310 980 -150 {lab=y}
N 20 -50 20 -20 {lab=n1}
N 20 -20 20 10 {lab=n1}
N 20 -20 700 -20 {lab=n1}
N 20 70 20 100 {lab=n2}
N 20 100 20 130 {lab=n2}
N 20 100 700 100 {lab=n2}
N 20 -80 110 -80 {lab=vss}
N 20 40 110 40 {lab=vss}
N 20 160 110 160 {lab=vss}
N 110 -80 110 40 {lab=vss}
N 110 40 110 160 {lab=vss}
N 110 160 110 240 {lab=vss}
N 20 190 20 240 {lab=vss}
N -280 240 20 240 {lab=vss}
N 20 240 110 240 {lab=vss}
N -280 -150 -120 -150 {lab=a}
N -120 -340 -120 -220 {lab=a}
N -120 -220 -120 -150 {lab=a}
N -120 -150 -120 40 {lab=a}
N -120 40 -120 160 {lab=a}
N -120 -340 -20 -340 {lab=a}
N -120 -220 -20 -220 {lab=a}
N -120 40 -20 40 {lab=a}
N -120 160 -20 160 {lab=a}
N -280 -80 -20 -80 {lab=b}
N 880 -340 940 -340 {lab=b}
C {ipin.sym} -280 -150 0 0 {name=p1 lab=a}
C {ipin.sym} -280 -80 0 0 {name=p2 lab=b}
C {opin.sym} 1080 -150 0 0 {name=p3 lab=y}
C {iopin.sym} -280 -420 0 1 {name=p4 lab=vdd}
C {iopin.sym} -280 240 0 1 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 -340 2 1 {name=Npa2 model=pmos_slvt nfin=54 de=0}
T {54 fins, two in series: a third would halve the tuning range left for the banks} 130 -350 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -220 2 1 {name=Npa1 model=pmos_slvt nfin=54 se=0}
T {54 fins, two in series: longer channel for flicker; the size sets the top frequency at ss} 130 -230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -80 0 0 {name=Nnb model=nmos_slvt nfin=54 se=0}
T {54 fins: b input at the top of the three-device pull-down} 130 -90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 40 0 0 {name=Nna1 model=nmos_slvt nfin=54 se=0 de=0}
T {54 fins, two in series under b: three n in series fall as fast as two p rise} 130 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 160 0 0 {name=Nna2 model=nmos_slvt nfin=54 de=0}
T {54 fins, two in series under b: three n in series fall as fast as two p rise} 130 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 960 -340 2 1 {name=Npb model=pmos_slvt nfin=2}
C {lab_pin.sym} 880 -340 0 0 {name=l1 lab=b}
T {2 fins: holds node1 high in standby, little drain load} 1000 -295 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l2 lab=p1}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=n2}
C {capa.sym} 700 -250 0 0 {name=C2 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 700 -220 0 0 {name=l5 lab=vss}
C {capa.sym} 700 -120 0 0 {name=C1 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 700 -90 0 0 {name=l6 lab=vss}
C {capa.sym} 700 10 0 0 {name=C4 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 700 40 0 0 {name=l7 lab=vss}
C {capa.sym} 700 130 0 0 {name=C5 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 700 160 0 0 {name=l8 lab=vss}
