* ring transient noise testbench
* ---------------------------------------------------------------------------
* ring_tnoise.sp  free-running loaded ring with node noise currents
* ---------------------------------------------------------------------------
.include spice/ring.sp
.include spice/div4.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
* The shunt gives floating bank nodes a defined operating point, as in the ring bench.
.option method=trap rshunt=1e10

* codes
.param coarse = 33
.param nfine  = 44
.param prop   = 0
.param rline  = 1m

* noise current per volt of each node's waveform file, 0 for the floor run
.param gnoise = 1

* timing
.param trel   = 100p
.param redge  = 20p
.param tstop  = 10n
.param tstep  = 1p

* supplies, the ring apart from its loads
vsup  vdd  0 {vdd}
vring vddr 0 {vdd}

* release, as the retimer drives it
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel relin rel 100

* coarse and fine code lines
.include benches/ring_codes.sp

* proportional lines
vp1 p1in 0 {vdd*floor(prop/2)}
rp1 p1in prop1 {rline}
vp0 p0in 0 {vdd*(prop - 2*floor(prop/2))}
rp0 p0in prop0 {rline}

* ring and its loads, as the reference copy of the ISF bench
xdut rel coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck vddr 0 ring
xdiv4   ck rel 0 0 ck4 vdd 0 div4
xload1  ck4 load1 vdd 0 div4_load
xload2  ck4 load2 vdd 0 div4_load
xckgate ck vdd gck vdd 0 ckgate
xoutbuf gck tx vdd 0 outbuf
cload   tx 0 {10f*cscale}

* ---------------------------------------------------------------------------
* node noise currents
* ---------------------------------------------------------------------------
* Each file holds one node's noise current in amperes against time, written
* by the driver from a fixed seed. filesource interpolates linearly and sets
* no breakpoints, so the largest step must not exceed the file's interval.
anoise1 %v([wave1]) wave1
anoise2 %v([wave2]) wave2
anoise3 %v([wave3]) wave3
.model wave1 filesource (file="ring_tnoise_node1.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model wave2 filesource (file="ring_tnoise_node2.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model wave3 filesource (file="ring_tnoise_node3.txt" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
rwave1 wave1 0 1meg
rwave2 wave2 0 1meg
rwave3 wave3 0 1meg
gnoise1 0 xdut.node1 wave1 0 {gnoise}
gnoise2 0 xdut.node2 wave2 0 {gnoise}
gnoise3 0 xdut.node3 wave3 0 {gnoise}

* The standby state seeds the operating point, as in the ring bench.
.nodeset v(xdut.node1)={vdd} v(xdut.node2)=0 v(xdut.node3)={vdd} v(xdut.tap)={vdd} v(ck)=0

.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=binary
save xdut.node1 xdut.node2 xdut.node3 vring#branch
run
write ring_tnoise.raw xdut.node1 xdut.node2 xdut.node3 vring#branch
rusage all
.endc

.end
