v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim ramp driver with a resistor-limited rise} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=in}
C {opin.sym} -400 -140 0 0 {name=p2 lab=t}
C {iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Nprep model=pmos_lvt nfin=2}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: drives the 16-fin pull-up} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Npren model=nmos_lvt nfin=2}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {2 fins: drives the 16-fin pull-up} 340 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=Nup model=pmos_lvt nfin=16}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=r}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {16 fins: under a tenth of the resistor, so R and C set the step} 740 45 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=Rt value="\{20e3*rscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=r}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=t}
T {20 k: R and C spread less than FET current over corners} 1140 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 260 0 0 {name=Ndn model=nmos_lvt nfin=2}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=b}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=t}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vss}
T {2 fins: clears the bank within 1 ns} -60 305 0 0 0.2 0.2 {}
C {capa.sym} 400 260 0 0 {name=Cw_b value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 230 0 0 {name=l19 lab=b}
C {lab_pin.sym} 400 290 0 0 {name=l20 lab=vss}
C {capa.sym} 800 260 0 0 {name=Cw_r value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 230 0 0 {name=l21 lab=r}
C {lab_pin.sym} 800 290 0 0 {name=l22 lab=vss}
C {capa.sym} 1200 260 0 0 {name=Cw_t value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l23 lab=t}
C {lab_pin.sym} 1200 290 0 0 {name=l24 lab=vss}
