* ring impulse sensitivity testbench
* ---------------------------------------------------------------------------
* ring_isf.sp  charge kicks on four loaded ring copies
* ---------------------------------------------------------------------------
.include spice/ring.sp
.include spice/div4.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
* The shunt gives floating bank nodes a defined operating point, as in the ring bench.
.option method=trap rshunt=1e10

* codes
.param coarse = 8
.param nfine  = 32
.param prop   = 0

* The code lines are held stiff, because through a shared 1 kohm line the
* copies could pull each other towards one phase.
.param rline  = 1m

* kicks, every tspace from tkick, each a trapezoid of charge qkick
.param qkick  = 0.5f
.param tkick  = 700p
.param tspace = 380p
.param twidth = 1p
.param tedge  = 1p
.param ikick  = {qkick/(twidth + tedge)}

* timing
.param trel   = 100p
.param redge  = 20p
.param tstop  = 3n
.param tstep  = 1p

* supply
vsup vdd 0 {vdd}

* release, as the retimer drives it, one line to each copy
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel_r relin rel_r 100
rrel_1 relin rel_1 100
rrel_2 relin rel_2 100
rrel_3 relin rel_3 100

* coarse and fine code lines
.include benches/ring_codes.sp

* proportional lines
vp1 p1in 0 {vdd*floor(prop/2)}
rp1 p1in prop1 {rline}
vp0 p0in 0 {vdd*(prop - 2*floor(prop/2))}
rp0 p0in prop0 {rline}

* ---------------------------------------------------------------------------
* reference copy, never kicked
* ---------------------------------------------------------------------------
xref rel_r coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck_r vdd 0 ring
xdiv4_r   ck_r rel_r 0 0 ck4_r vdd 0 div4
xload1_r  ck4_r load1_r vdd 0 div4_load
xload2_r  ck4_r load2_r vdd 0 div4_load
xckgate_r ck_r vdd gck_r vdd 0 ckgate
xoutbuf_r gck_r tx_r vdd 0 outbuf
cload_r   tx_r 0 {10f*cscale}

* ---------------------------------------------------------------------------
* copy kicked on node1
* ---------------------------------------------------------------------------
x1 rel_1 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck_1 vdd 0 ring
xdiv4_1   ck_1 rel_1 0 0 ck4_1 vdd 0 div4
xload1_1  ck4_1 load1_1 vdd 0 div4_load
xload2_1  ck4_1 load2_1 vdd 0 div4_load
xckgate_1 ck_1 vdd gck_1 vdd 0 ckgate
xoutbuf_1 gck_1 tx_1 vdd 0 outbuf
cload_1   tx_1 0 {10f*cscale}
ikick1 0 x1.node1 pulse(0 {ikick} {tkick} {tedge} {tedge} {twidth} {tspace})

* ---------------------------------------------------------------------------
* copy kicked on node2
* ---------------------------------------------------------------------------
x2 rel_2 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck_2 vdd 0 ring
xdiv4_2   ck_2 rel_2 0 0 ck4_2 vdd 0 div4
xload1_2  ck4_2 load1_2 vdd 0 div4_load
xload2_2  ck4_2 load2_2 vdd 0 div4_load
xckgate_2 ck_2 vdd gck_2 vdd 0 ckgate
xoutbuf_2 gck_2 tx_2 vdd 0 outbuf
cload_2   tx_2 0 {10f*cscale}
ikick2 0 x2.node2 pulse(0 {ikick} {tkick} {tedge} {tedge} {twidth} {tspace})

* ---------------------------------------------------------------------------
* copy kicked on node3
* ---------------------------------------------------------------------------
x3 rel_3 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck_3 vdd 0 ring
xdiv4_3   ck_3 rel_3 0 0 ck4_3 vdd 0 div4
xload1_3  ck4_3 load1_3 vdd 0 div4_load
xload2_3  ck4_3 load2_3 vdd 0 div4_load
xckgate_3 ck_3 vdd gck_3 vdd 0 ckgate
xoutbuf_3 gck_3 tx_3 vdd 0 outbuf
cload_3   tx_3 0 {10f*cscale}
ikick3 0 x3.node3 pulse(0 {ikick} {tkick} {tedge} {tedge} {twidth} {tspace})

* The standby state seeds the operating point, as in the ring bench.
.nodeset v(xref.node1)={vdd} v(xref.node2)=0 v(xref.node3)={vdd} v(xref.tap)={vdd} v(ck_r)=0
+ v(x1.node1)={vdd} v(x1.node2)=0 v(x1.node3)={vdd} v(x1.tap)={vdd} v(ck_1)=0
+ v(x2.node1)={vdd} v(x2.node2)=0 v(x2.node3)={vdd} v(x2.tap)={vdd} v(ck_2)=0
+ v(x3.node1)={vdd} v(x3.node2)=0 v(x3.node3)={vdd} v(x3.tap)={vdd} v(ck_3)=0

.tran {tstep} {tstop} 0 {tstep}

.control
run
wrdata ring_isf.txt v(xref.node1) v(xref.node2) v(xref.node3) v(x1.node1) v(x2.node1) v(x3.node1)
rusage all
.endc

.end
