* ring oscillator band sweep
* ---------------------------------------------------------------------------
* ring_bands.sp  ring band sweep: fine 0 and fine 64 at every coarse code of a span
* ---------------------------------------------------------------------------
* The ring bench's circuit is released once at coarse code first, fine 0, and
* the code lines then move while it runs: slot 2n holds code first+n at fine 0
* and slot 2n+1 the same code at fine 64, for n from 0 to ncodes-1, and the
* last slot holds code first+ncodes at fine 0. Each slot lasts tslot.
* lickstart/benches/ring.py reads a slot's frequency from the rising edges of
* ck after its first 0.4 ns, from the wrdata file, so that one run gives each
* code's fine range and its step to the next code.
.include spice/ring.sp
.include spice/div4.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
* The shunt gives floating bank nodes a defined operating point, without which it fails at ff.
.option method=trap rshunt=1e10

* span
.param first  = 48
.param ncodes = 4

* timing: the first slot starts tstart after the release
.param trel   = 100p
.param redge  = 20p
.param tstart = 500p
.param tslot  = 1.2n
.param tstop  = {tstart + (2*ncodes + 1)*tslot}
* 2 ps: ratios within 0.3 % of those at 1 ps (coarse 64 to 67 at tt), at 0.6 of the time
.param tstep  = 2p
.param rline  = 1k

* supply
vsup vdd 0 {vdd}

* release, as the retimer drives it
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel relin rel 100

* coarse and fine code lines, moving from slot to slot
.include benches/ring_band_codes.sp

* proportional lines off
rp1 0 prop1 {rline}
rp0 0 prop0 {rline}

* ring and the clock inputs it drives, div4 counting and the gate open
xdut rel coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck vdd 0 ring
xdiv4   ck rel 0 0 ck4 vdd 0 div4
xload1  ck4 load1 vdd 0 div4_load
xload2  ck4 load2 vdd 0 div4_load
xckgate ck vdd gck vdd 0 ckgate
xoutbuf gck ck_tx vdd 0 outbuf
cload   ck_tx 0 {10f*cscale}

* The standby state seeds the operating point, because Newton from zero can fail at -40 C.
.nodeset v(xdut.node1)={vdd} v(xdut.node2)=0 v(xdut.node3)={vdd} v(xdut.tap)={vdd} v(ck)=0
.tran {tstep} {tstop} 0 {tstep}
.save v(ck)
.control
run
wrdata ring_bands.txt v(ck)
rusage all
.endc

.end
