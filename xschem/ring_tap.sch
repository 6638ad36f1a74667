v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring tap: first inverter, one on each ring node} -160 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {opin.sym} -300 -120 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 -200 0 0 {name=Np model=pmos_lvt nfin=32}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {32 fins: its threshold offset sets most of the duty-cycle mismatch at ck_tx} 60 -160 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=Nn model=nmos_lvt nfin=32}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=out}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {32 fins: matched to the pull-up} 60 240 0 0 0.15 0.15 {}
C {capa.sym} 300 0 0 0 {name=C1 value="\{cwire*cscale*ring_wire\}" m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=vss}
