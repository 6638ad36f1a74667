* loaded ring of the ring benches
* ---------------------------------------------------------------------------
* ring_loaded.sp  the ring with the clock inputs it drives, as the ring benches load it
* ---------------------------------------------------------------------------
* The including bench drives rel, the code lines coarse6..0, fine63..0,
* prop1 and prop0, and the supply vdd.
.include spice/ring.sp
.include spice/div4.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
* The shunt gives floating bank nodes a defined operating point, without which it fails at ff.
.option method=trap rshunt=1e10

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
