* ring band code lines, moving with the slots of a band sweep
* ---------------------------------------------------------------------------
* ring_band_codes.sp  coarse and fine code lines of the ring band sweep
* ---------------------------------------------------------------------------
* The including bench sets vdd, first, tstart, tslot, redge and rline. Slot 2n
* holds coarse code first+n at fine 0 and slot 2n+1 the same code at fine 64;
* slot s starts at tstart + s*tslot, and each line moves over redge from there.
.param tcode = {2*tslot}

* coarse code lines
* Bit k of the code first+n is a square wave of period 2^(k+1) codes. hk is
* its level at the first code, and dk the number of codes to its first change.
.param h0 = {floor(first/1)  - 2*floor(first/2)}
.param h1 = {floor(first/2)  - 2*floor(first/4)}
.param h2 = {floor(first/4)  - 2*floor(first/8)}
.param h3 = {floor(first/8)  - 2*floor(first/16)}
.param h4 = {floor(first/16) - 2*floor(first/32)}
.param h5 = {floor(first/32) - 2*floor(first/64)}
.param h6 = {floor(first/64) - 2*floor(first/128)}
.param d0 = {1  - (first - 2*floor(first/2))   + h0*1}
.param d1 = {2  - (first - 4*floor(first/4))   + h1*2}
.param d2 = {4  - (first - 8*floor(first/8))   + h2*4}
.param d3 = {8  - (first - 16*floor(first/16)) + h3*8}
.param d4 = {16 - (first - 32*floor(first/32)) + h4*16}
.param d5 = {32 - (first - 64*floor(first/64)) + h5*32}
.param d6 = {64 - (first - 128*floor(first/128)) + h6*64}
vc0 c0in 0 pulse({h0*vdd} {(1-h0)*vdd} {tstart + d0*tcode} {redge} {redge} {1*tcode - redge}  {2*tcode})
rc0 c0in coarse0 {rline}
vc1 c1in 0 pulse({h1*vdd} {(1-h1)*vdd} {tstart + d1*tcode} {redge} {redge} {2*tcode - redge}  {4*tcode})
rc1 c1in coarse1 {rline}
vc2 c2in 0 pulse({h2*vdd} {(1-h2)*vdd} {tstart + d2*tcode} {redge} {redge} {4*tcode - redge}  {8*tcode})
rc2 c2in coarse2 {rline}
vc3 c3in 0 pulse({h3*vdd} {(1-h3)*vdd} {tstart + d3*tcode} {redge} {redge} {8*tcode - redge}  {16*tcode})
rc3 c3in coarse3 {rline}
vc4 c4in 0 pulse({h4*vdd} {(1-h4)*vdd} {tstart + d4*tcode} {redge} {redge} {16*tcode - redge} {32*tcode})
rc4 c4in coarse4 {rline}
vc5 c5in 0 pulse({h5*vdd} {(1-h5)*vdd} {tstart + d5*tcode} {redge} {redge} {32*tcode - redge} {64*tcode})
rc5 c5in coarse5 {rline}
vc6 c6in 0 pulse({h6*vdd} {(1-h6)*vdd} {tstart + d6*tcode} {redge} {redge} {64*tcode - redge} {128*tcode})
rc6 c6in coarse6 {rline}

* fine code lines, all 64 from one source: 0 in even slots, vdd in odd ones
vfine fin 0 pulse(0 {vdd} {tstart + tslot} {redge} {redge} {tslot - redge} {tcode})
rf0 fin fine0 {rline}
rf1 fin fine1 {rline}
rf2 fin fine2 {rline}
rf3 fin fine3 {rline}
rf4 fin fine4 {rline}
rf5 fin fine5 {rline}
rf6 fin fine6 {rline}
rf7 fin fine7 {rline}
rf8 fin fine8 {rline}
rf9 fin fine9 {rline}
rf10 fin fine10 {rline}
rf11 fin fine11 {rline}
rf12 fin fine12 {rline}
rf13 fin fine13 {rline}
rf14 fin fine14 {rline}
rf15 fin fine15 {rline}
rf16 fin fine16 {rline}
rf17 fin fine17 {rline}
rf18 fin fine18 {rline}
rf19 fin fine19 {rline}
rf20 fin fine20 {rline}
rf21 fin fine21 {rline}
rf22 fin fine22 {rline}
rf23 fin fine23 {rline}
rf24 fin fine24 {rline}
rf25 fin fine25 {rline}
rf26 fin fine26 {rline}
rf27 fin fine27 {rline}
rf28 fin fine28 {rline}
rf29 fin fine29 {rline}
rf30 fin fine30 {rline}
rf31 fin fine31 {rline}
rf32 fin fine32 {rline}
rf33 fin fine33 {rline}
rf34 fin fine34 {rline}
rf35 fin fine35 {rline}
rf36 fin fine36 {rline}
rf37 fin fine37 {rline}
rf38 fin fine38 {rline}
rf39 fin fine39 {rline}
rf40 fin fine40 {rline}
rf41 fin fine41 {rline}
rf42 fin fine42 {rline}
rf43 fin fine43 {rline}
rf44 fin fine44 {rline}
rf45 fin fine45 {rline}
rf46 fin fine46 {rline}
rf47 fin fine47 {rline}
rf48 fin fine48 {rline}
rf49 fin fine49 {rline}
rf50 fin fine50 {rline}
rf51 fin fine51 {rline}
rf52 fin fine52 {rline}
rf53 fin fine53 {rline}
rf54 fin fine54 {rline}
rf55 fin fine55 {rline}
rf56 fin fine56 {rline}
rf57 fin fine57 {rline}
rf58 fin fine58 {rline}
rf59 fin fine59 {rline}
rf60 fin fine60 {rline}
rf61 fin fine61 {rline}
rf62 fin fine62 {rline}
rf63 fin fine63 {rline}
