v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage-1 input of the Johnson counter} -200 -700 0 0 0.3 0.3 {}
T {d1 is the majority of q0, q1 and not q4: equal to q0 on the 16 counting states,} -200 -640 0 0 0.2 0.2 {}
T {it steers any other state into the count within 13 edges} -200 -610 0 0 0.2 0.2 {}
C {ipin.sym} -200 -280 0 0 {name=p1 lab=q0b}
C {ipin.sym} -200 -240 0 0 {name=p2 lab=q1b}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=q4}
C {opin.sym} -200 -160 0 0 {name=p4 lab=d1}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 200 -120 0 0 {name=Nmp5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -120 0 0 {name=l1 lab=q1b}
C {lab_pin.sym} 220 -150 0 1 {name=l2 lab=m_u2}
C {lab_pin.sym} 220 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
T {1 fin: a whole ck4 period to settle} 290 -140 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -260 0 0 {name=Nmp4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -260 0 0 {name=l5 lab=q0b}
C {lab_pin.sym} 220 -290 0 1 {name=l6 lab=m_u2}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -260 0 1 {name=l8 lab=vdd}
T {1 fin: a whole ck4 period to settle} 290 -280 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -400 0 0 {name=Nmp3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=q4}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=d1}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=m_u2}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
T {1 fin: a whole ck4 period to settle} 290 -420 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -540 0 0 {name=Nmp2 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} 180 -540 0 0 {name=l13 lab=q1b}
C {lab_pin.sym} 220 -570 0 1 {name=l14 lab=m_u1}
C {lab_pin.sym} 220 -510 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 -540 0 1 {name=l16 lab=vdd}
T {1 fin: a whole ck4 period to settle} 290 -560 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 -680 0 0 {name=Nmp1 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 180 -680 0 0 {name=l17 lab=q0b}
C {lab_pin.sym} 220 -710 0 1 {name=l18 lab=d1}
C {lab_pin.sym} 220 -650 0 1 {name=l19 lab=m_u1}
C {lab_pin.sym} 220 -680 0 1 {name=l20 lab=vdd}
T {1 fin: a whole ck4 period to settle} 290 -700 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 120 0 0 {name=Nmn1 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 180 120 0 0 {name=l21 lab=q0b}
C {lab_pin.sym} 220 90 0 1 {name=l22 lab=d1}
C {lab_pin.sym} 220 150 0 1 {name=l23 lab=m_d1}
C {lab_pin.sym} 220 120 0 1 {name=l24 lab=vss}
T {1 fin: a whole ck4 period to settle} 290 100 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 260 0 0 {name=Nmn2 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 180 260 0 0 {name=l25 lab=q1b}
C {lab_pin.sym} 220 230 0 1 {name=l26 lab=m_d1}
C {lab_pin.sym} 220 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l28 lab=vss}
T {1 fin: a whole ck4 period to settle} 290 240 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 400 0 0 {name=Nmn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 400 0 0 {name=l29 lab=q4}
C {lab_pin.sym} 220 370 0 1 {name=l30 lab=d1}
C {lab_pin.sym} 220 430 0 1 {name=l31 lab=m_d2}
C {lab_pin.sym} 220 400 0 1 {name=l32 lab=vss}
T {1 fin: a whole ck4 period to settle} 290 380 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 540 0 0 {name=Nmn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 540 0 0 {name=l33 lab=q0b}
C {lab_pin.sym} 220 510 0 1 {name=l34 lab=m_d2}
C {lab_pin.sym} 220 570 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l36 lab=vss}
T {1 fin: a whole ck4 period to settle} 290 520 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 680 0 0 {name=Nmn5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 180 680 0 0 {name=l37 lab=q1b}
C {lab_pin.sym} 220 650 0 1 {name=l38 lab=m_d2}
C {lab_pin.sym} 220 710 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 220 680 0 1 {name=l40 lab=vss}
T {1 fin: a whole ck4 period to settle} 290 660 0 0 0.15 0.15 {}
C {capa.sym} 940 -200 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 940 -230 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 940 -170 0 0 {name=l42 lab=vss}
C {capa.sym} 1060 -200 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1060 -230 0 0 {name=l43 lab=m_u1}
C {lab_pin.sym} 1060 -170 0 0 {name=l44 lab=vss}
C {capa.sym} 1180 -200 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1180 -230 0 0 {name=l45 lab=m_u2}
C {lab_pin.sym} 1180 -170 0 0 {name=l46 lab=vss}
C {capa.sym} 1300 -200 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1300 -230 0 0 {name=l47 lab=m_d1}
C {lab_pin.sym} 1300 -170 0 0 {name=l48 lab=vss}
C {capa.sym} 1420 -200 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1420 -230 0 0 {name=l49 lab=m_d2}
C {lab_pin.sym} 1420 -170 0 0 {name=l50 lab=vss}
