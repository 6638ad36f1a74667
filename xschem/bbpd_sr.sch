v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND set-reset latch of the detector} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=sn}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=rn}
C {opin.sym} -200 -120 0 0 {name=p3 lab=q}
C {opin.sym} -200 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {1 fin: least load on the sampler output} 60 -70 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 0 0 0 {name=Npqs model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: feedback only holds the state} 620 -70 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 0 0 0 {name=Npqf model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=q}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
T {1 fin: late input next to the output} 1180 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 0 0 0 {name=Nqf model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=q}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=nq}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {1 fin: least load on the sampler output} 60 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=Nqs model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=nq}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vss}
T {1 fin: matched to Npqs} 620 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 220 0 0 {name=Npbs model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 190 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 540 220 0 0 {name=l18 lab=rn}
C {lab_pin.sym} 580 250 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 220 0 1 {name=l20 lab=vdd}
T {1 fin: matched to Npqf} 1180 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 220 0 0 {name=Npbf model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 190 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 1100 220 0 0 {name=l22 lab=q}
C {lab_pin.sym} 1140 250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 220 0 1 {name=l24 lab=vdd}
T {1 fin: matched to Nqf} 60 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 440 0 0 {name=Nbf model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 20 410 0 1 {name=l25 lab=qb}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=q}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=vss}
T {1 fin: matched to Nqs} 620 370 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 440 0 0 {name=Nbs model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 580 410 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 540 440 0 0 {name=l30 lab=rn}
C {lab_pin.sym} 580 470 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 440 0 1 {name=l32 lab=vss}
C {capa.sym} 0 720 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 690 0 0 {name=l33 lab=q}
C {lab_pin.sym} 0 750 0 0 {name=l34 lab=vss}
C {capa.sym} 120 720 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 690 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 120 750 0 0 {name=l36 lab=vss}
C {capa.sym} 240 720 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 690 0 0 {name=l37 lab=nq}
C {lab_pin.sym} 240 750 0 0 {name=l38 lab=vss}
C {capa.sym} 360 720 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 690 0 0 {name=l39 lab=nb}
C {lab_pin.sym} 360 750 0 0 {name=l40 lab=vss}
