v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static flip-flop on the rising edge of ck} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -180 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=ck}
C {opin.sym} -400 -100 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=Ncknp model=pmos_lvt nfin=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ck}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=ckn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1 fin: light load on ref} -60 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=Ncknn model=nmos_lvt nfin=1}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {1 fin: light load on ref} 340 45 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=Nckpp model=pmos_lvt nfin=1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ckn}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=ckp}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {1 fin: drives four 1-fin gates} 740 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nckpn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ckp}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {1 fin: drives four 1-fin gates} 1140 45 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 260 0 0 {name=Nmtn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 260 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=m}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=d}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {1 fin: data is static at the edge} -60 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 260 0 0 {name=Nmtp model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 260 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 420 230 0 1 {name=l22 lab=m}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=d}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=vdd}
T {1 fin: full swing at m} 340 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 260 0 0 {name=Nmip model=pmos_lvt nfin=1}
C {lab_pin.sym} 780 260 0 0 {name=l25 lab=m}
C {lab_pin.sym} 820 230 0 1 {name=l26 lab=mb}
C {lab_pin.sym} 820 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=vdd}
T {1 fin: drives slave pass gate} 740 305 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 260 0 0 {name=Nmin model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 260 0 0 {name=l29 lab=m}
C {lab_pin.sym} 1220 230 0 1 {name=l30 lab=mb}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=vss}
T {1 fin: drives slave pass gate} 1140 305 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 520 0 0 {name=Nmkp1 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} -20 520 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 20 490 0 1 {name=l34 lab=mkp}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
T {1 fin: keeper, holds m only} -60 565 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 520 0 0 {name=Nmkp2 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 380 520 0 0 {name=l37 lab=ckn}
C {lab_pin.sym} 420 490 0 1 {name=l38 lab=m}
C {lab_pin.sym} 420 550 0 1 {name=l39 lab=mkp}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=vdd}
T {1 fin: keeper enable} 340 565 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 520 0 0 {name=Nmkn2 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 780 520 0 0 {name=l41 lab=ckp}
C {lab_pin.sym} 820 490 0 1 {name=l42 lab=m}
C {lab_pin.sym} 820 550 0 1 {name=l43 lab=mkn}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=vss}
T {1 fin: keeper enable} 740 565 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 520 0 0 {name=Nmkn1 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 520 0 0 {name=l45 lab=mb}
C {lab_pin.sym} 1220 490 0 1 {name=l46 lab=mkn}
C {lab_pin.sym} 1220 550 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=vss}
T {1 fin: keeper, holds m only} 1140 565 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 780 0 0 {name=Nstn model=nmos_lvt nfin=1}
C {lab_pin.sym} -20 780 0 0 {name=l49 lab=ckp}
C {lab_pin.sym} 20 750 0 1 {name=l50 lab=s}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=mb}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {1 fin: slave node is one gate pair} -60 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 780 0 0 {name=Nstp model=pmos_lvt nfin=1}
C {lab_pin.sym} 380 780 0 0 {name=l53 lab=ckn}
C {lab_pin.sym} 420 750 0 1 {name=l54 lab=s}
C {lab_pin.sym} 420 810 0 1 {name=l55 lab=mb}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=vdd}
T {1 fin: full swing at s} 340 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 780 0 0 {name=Nqip model=pmos_lvt nfin=2}
C {lab_pin.sym} 780 780 0 0 {name=l57 lab=s}
C {lab_pin.sym} 820 750 0 1 {name=l58 lab=q}
C {lab_pin.sym} 820 810 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=vdd}
T {2 fins: rel_div edge under 20 ps at ss} 740 825 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 780 0 0 {name=Nqin model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 780 0 0 {name=l61 lab=s}
C {lab_pin.sym} 1220 750 0 1 {name=l62 lab=q}
C {lab_pin.sym} 1220 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=vss}
T {2 fins: rel_div edge under 20 ps at ss} 1140 825 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 1040 0 0 {name=Nskp1 model=pmos_lvt nfin=1 de=0}
C {lab_pin.sym} -20 1040 0 0 {name=l65 lab=q}
C {lab_pin.sym} 20 1010 0 1 {name=l66 lab=skp}
C {lab_pin.sym} 20 1070 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
T {1 fin: keeper, holds s only} -60 1085 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 1040 0 0 {name=Nskp2 model=pmos_lvt nfin=1 se=0}
C {lab_pin.sym} 380 1040 0 0 {name=l69 lab=ckp}
C {lab_pin.sym} 420 1010 0 1 {name=l70 lab=s}
C {lab_pin.sym} 420 1070 0 1 {name=l71 lab=skp}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=vdd}
T {1 fin: keeper enable} 340 1085 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 1040 0 0 {name=Nskn2 model=nmos_lvt nfin=1 se=0}
C {lab_pin.sym} 780 1040 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 820 1010 0 1 {name=l74 lab=s}
C {lab_pin.sym} 820 1070 0 1 {name=l75 lab=skn}
C {lab_pin.sym} 820 1040 0 1 {name=l76 lab=vss}
T {1 fin: keeper enable} 740 1085 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1200 1040 0 0 {name=Nskn1 model=nmos_lvt nfin=1 de=0}
C {lab_pin.sym} 1180 1040 0 0 {name=l77 lab=q}
C {lab_pin.sym} 1220 1010 0 1 {name=l78 lab=skn}
C {lab_pin.sym} 1220 1070 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l80 lab=vss}
T {1 fin: keeper, holds s only} 1140 1085 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=Cw_ckn value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l81 lab=ckn}
C {lab_pin.sym} 0 1330 0 0 {name=l82 lab=vss}
C {capa.sym} 400 1300 0 0 {name=Cw_ckp value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1270 0 0 {name=l83 lab=ckp}
C {lab_pin.sym} 400 1330 0 0 {name=l84 lab=vss}
C {capa.sym} 800 1300 0 0 {name=Cw_m value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 1270 0 0 {name=l85 lab=m}
C {lab_pin.sym} 800 1330 0 0 {name=l86 lab=vss}
C {capa.sym} 1200 1300 0 0 {name=Cw_mb value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l87 lab=mb}
C {lab_pin.sym} 1200 1330 0 0 {name=l88 lab=vss}
C {capa.sym} 0 1560 0 0 {name=Cw_mkp value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l89 lab=mkp}
C {lab_pin.sym} 0 1590 0 0 {name=l90 lab=vss}
C {capa.sym} 400 1560 0 0 {name=Cw_mkn value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1530 0 0 {name=l91 lab=mkn}
C {lab_pin.sym} 400 1590 0 0 {name=l92 lab=vss}
C {capa.sym} 800 1560 0 0 {name=Cw_s value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 800 1530 0 0 {name=l93 lab=s}
C {lab_pin.sym} 800 1590 0 0 {name=l94 lab=vss}
C {capa.sym} 1200 1560 0 0 {name=Cw_q value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l95 lab=q}
C {lab_pin.sym} 1200 1590 0 0 {name=l96 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cw_skp value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l97 lab=skp}
C {lab_pin.sym} 0 1850 0 0 {name=l98 lab=vss}
C {capa.sym} 400 1820 0 0 {name=Cw_skn value="\{cwire*cscale\}" m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l99 lab=skn}
C {lab_pin.sym} 400 1850 0 0 {name=l100 lab=vss}
