v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler of the detector} -760 -560 0 0 0.4 0.4 {}
T {xs and xr have no precharge devices. They reset to about vdd - Vt through} -760 -500 0 0 0.2 0.2 {}
T {Nxs and Nxr, which shortens the sampling aperture by about 2 ps.} -760 -470 0 0 0.2 0.2 {}
N -760 -360 -460 -360 {lab=vdd}
N -460 -360 -360 -360 {lab=vdd}
N -360 -360 -260 -360 {lab=vdd}
N -260 -360 260 -360 {lab=vdd}
N 260 -360 360 -360 {lab=vdd}
N 360 -360 460 -360 {lab=vdd}
N -760 300 -380 300 {lab=vss}
N -380 300 0 300 {lab=vss}
N 0 300 40 300 {lab=vss}
N 40 300 380 300 {lab=vss}
N -460 -360 -460 -270 {lab=vdd}
N -260 -360 -260 -270 {lab=vdd}
N -460 -240 -360 -240 {lab=vdd}
N -360 -240 -260 -240 {lab=vdd}
N -360 -360 -360 -240 {lab=vdd}
N 260 -360 260 -270 {lab=vdd}
N 460 -360 460 -270 {lab=vdd}
N 260 -240 360 -240 {lab=vdd}
N 360 -240 460 -240 {lab=vdd}
N 360 -360 360 -240 {lab=vdd}
N -760 -240 -500 -240 {lab=clk}
N -460 -210 -460 -190 {lab=sn}
N -460 -190 -360 -190 {lab=sn}
N -360 -190 -260 -190 {lab=sn}
N -260 -210 -260 -190 {lab=sn}
N -260 -190 -260 -170 {lab=sn}
N -260 -170 -260 -130 {lab=sn}
N -260 -170 200 -170 {lab=sn}
N 460 -210 460 -190 {lab=rn}
N 460 -190 360 -190 {lab=rn}
N 360 -190 260 -190 {lab=rn}
N 460 -190 760 -190 {lab=rn}
N 260 -210 260 -190 {lab=rn}
N 260 -190 260 -150 {lab=rn}
N 260 -150 260 -130 {lab=rn}
N 260 -150 -200 -150 {lab=rn}
N -200 -240 -200 -150 {lab=rn}
N -200 -150 -200 -100 {lab=rn}
N -220 -240 -200 -240 {lab=rn}
N -220 -100 -200 -100 {lab=rn}
N 200 -240 200 -170 {lab=sn}
N 200 -170 200 -100 {lab=sn}
N 200 -240 220 -240 {lab=sn}
N 200 -100 220 -100 {lab=sn}
N -260 -70 -260 -30 {lab=xs}
N -260 -30 -260 10 {lab=xs}
N -260 -30 -120 -30 {lab=xs}
N 260 -70 260 -30 {lab=xr}
N 260 -30 260 10 {lab=xr}
N 260 -30 120 -30 {lab=xr}
N -260 -100 -380 -100 {lab=vss}
N -260 40 -380 40 {lab=vss}
N -380 -100 -380 40 {lab=vss}
N -380 40 -380 300 {lab=vss}
N 260 -100 380 -100 {lab=vss}
N 260 40 380 40 {lab=vss}
N 380 -100 380 40 {lab=vss}
N 380 40 380 300 {lab=vss}
N -260 70 -260 110 {lab=tail}
N -260 110 -120 110 {lab=tail}
N -120 110 0 110 {lab=tail}
N 0 110 260 110 {lab=tail}
N 260 110 260 70 {lab=tail}
N 0 110 0 170 {lab=tail}
N 0 230 0 300 {lab=vss}
N 0 200 40 200 {lab=vss}
N 40 200 40 300 {lab=vss}
C {ipin.sym} -760 -240 0 0 {name=p1 lab=clk}
C {ipin.sym} -760 40 0 0 {name=p2 lab=d}
C {ipin.sym} -760 80 0 0 {name=p3 lab=ref}
C {opin.sym} 760 -130 0 0 {name=p4 lab=sn}
C {opin.sym} 760 -190 0 0 {name=p5 lab=rn}
C {iopin.sym} -760 -360 0 1 {name=p6 lab=vdd}
C {iopin.sym} -760 300 0 1 {name=p7 lab=vss}
C {asap7/pfet.sym} -480 -240 2 1 {name=Npps model=pmos_lvt nfin=1}
T {1 fin: precharge has 2 ns, least node load} -750 -290 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -240 -240 2 0 {name=Npxs model=pmos_lvt nfin=2}
T {2 fins: restores the high side of the latch} -190 -270 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 240 -240 2 1 {name=Npxr model=pmos_lvt nfin=2}
T {2 fins: matched to Npxs} 190 -230 0 1 0.2 0.2 {}
C {asap7/pfet.sym} 480 -240 2 0 {name=Nppr model=pmos_lvt nfin=1}
C {lab_pin.sym} 500 -240 0 1 {name=l1 lab=clk}
T {1 fin: matched to Npps} 520 -290 0 0 0.2 0.2 {}
C {asap7/nfet.sym} -240 -100 0 1 {name=Nxs model=nmos_lvt nfin=2 se=0}
T {2 fins: regeneration against small node load} -190 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 240 -100 0 0 {name=Nxr model=nmos_lvt nfin=2 se=0}
T {2 fins: matched to Nxs} 190 -100 0 1 0.2 0.2 {}
C {lab_pin.sym} 200 -170 0 0 {name=l2 lab=sn}
C {lab_pin.sym} -260 -30 0 0 {name=l4 lab=xs}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=xr}
C {asap7/nfet.sym} -240 40 0 1 {name=Nin model=nmos_lvt nfin=6 de=0}
C {lab_pin.sym} -220 40 0 1 {name=l6 lab=d}
T {6 fins: pair mismatch 8.7 mV, about 0.7 ps} -190 55 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 240 40 0 0 {name=Nref model=nmos_lvt nfin=6 de=0}
C {lab_pin.sym} 220 40 0 0 {name=l7 lab=ref}
T {6 fins: matched to Nin} 190 80 0 1 0.2 0.2 {}
C {lab_pin.sym} 0 110 0 1 {name=l8 lab=tail}
C {asap7/nfet.sym} -20 200 0 0 {name=Ntail model=nmos_lvt nfin=8}
C {lab_pin.sym} -40 200 0 0 {name=l9 lab=clk}
T {8 fins: short aperture, clk load of 10 fins} 60 190 0 0 0.2 0.2 {}
C {capa.sym} -360 -160 0 0 {name=Cw1 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -360 -130 0 0 {name=l10 lab=vss}
C {capa.sym} 360 -160 0 0 {name=Cw2 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 360 -130 0 0 {name=l11 lab=vss}
C {capa.sym} -120 0 0 0 {name=Cw3 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -120 30 0 0 {name=l12 lab=vss}
C {capa.sym} 120 0 0 0 {name=Cw4 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 120 30 0 0 {name=l13 lab=vss}
C {capa.sym} -120 140 0 0 {name=Cw5 value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} -120 170 0 0 {name=l14 lab=vss}
