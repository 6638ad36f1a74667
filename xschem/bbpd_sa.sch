v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler of the detector} -400 -260 0 0 0.3 0.3 {}
T {xs and xr have no precharge devices. They reset to about vdd - Vt through} -400 -480 0 0 0.2 0.2 {}
T {Nxs and Nxr, which shortens the sampling aperture by about 2 ps.} -400 -440 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=d}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=ref}
C {opin.sym} -200 -80 0 0 {name=p4 lab=sn}
C {opin.sym} -200 -40 0 0 {name=p5 lab=rn}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
T {8 fins: short aperture, clk load of 10 fins} 60 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {6 fins: pair mismatch 8.7 mV, about 0.7 ps} 620 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 0 0 0 {name=Nin model=nmos_lvt nfin=6 de=0}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=xs}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {6 fins: matched to Nin} 1180 -70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1120 0 0 0 {name=Nref model=nmos_lvt nfin=6 de=0}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=xr}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {2 fins: regeneration against small node load} 60 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 220 0 0 {name=Nxs model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=sn}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=rn}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=xs}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vss}
T {2 fins: matched to Nxs} 620 150 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 560 220 0 0 {name=Nxr model=nmos_lvt nfin=2 se=0}
C {lab_pin.sym} 580 190 0 1 {name=l17 lab=rn}
C {lab_pin.sym} 540 220 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 580 250 0 1 {name=l19 lab=xr}
C {lab_pin.sym} 580 220 0 1 {name=l20 lab=vss}
T {2 fins: restores the high side of the latch} 1180 150 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 220 0 0 {name=Npxs model=pmos_lvt nfin=2}
C {lab_pin.sym} 1140 190 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 1100 220 0 0 {name=l22 lab=rn}
C {lab_pin.sym} 1140 250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1140 220 0 1 {name=l24 lab=vdd}
T {2 fins: matched to Npxs} 60 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 440 0 0 {name=Npxr model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 410 0 1 {name=l25 lab=rn}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l28 lab=vdd}
T {1 fin: precharge has 2 ns, least node load} 620 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 560 440 0 0 {name=Npps model=pmos_lvt nfin=1}
C {lab_pin.sym} 580 410 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 540 440 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 580 470 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 580 440 0 1 {name=l32 lab=vdd}
T {1 fin: matched to Npps} 1180 370 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1120 440 0 0 {name=Nppr model=pmos_lvt nfin=1}
C {lab_pin.sym} 1140 410 0 1 {name=l33 lab=rn}
C {lab_pin.sym} 1100 440 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1140 470 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 440 0 1 {name=l36 lab=vdd}
C {capa.sym} 0 720 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 690 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 0 750 0 0 {name=l38 lab=vss}
C {capa.sym} 120 720 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 690 0 0 {name=l39 lab=rn}
C {lab_pin.sym} 120 750 0 0 {name=l40 lab=vss}
C {capa.sym} 240 720 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 240 690 0 0 {name=l41 lab=xs}
C {lab_pin.sym} 240 750 0 0 {name=l42 lab=vss}
C {capa.sym} 360 720 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 690 0 0 {name=l43 lab=xr}
C {lab_pin.sym} 360 750 0 0 {name=l44 lab=vss}
C {capa.sym} 480 720 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 480 690 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 480 750 0 0 {name=l46 lab=vss}
