* ring device noise testbench
* ---------------------------------------------------------------------------
* ring_noise.sp  noise current into the held ring nodes
* ---------------------------------------------------------------------------
.include spice/ring.sp
* No KLU here, because it breaks the noise analysis.
.option rshunt=1e10

* codes
.param coarse = 8
.param nfine  = 32
.param prop   = 0
.param rline  = 1k

* ring node voltages of one point of the cycle
.param vnode1 = 0
.param vnode2 = 0
.param vnode3 = 0

* supply and a running ring
vsup vdd 0 {vdd}
vrel relin 0 {vdd}
rrel relin rel 100

* coarse and fine code lines
.include benches/ring_codes.sp

* proportional lines
vp1 p1in 0 {vdd*floor(prop/2)}
rp1 p1in prop1 {rline}
vp0 p0in 0 {vdd*(prop - 2*floor(prop/2))}
rp0 p0in prop0 {rline}

xdut rel coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck vdd 0 ring

* ring nodes held, each source's current read as a voltage of 1 V/A
vhold1 xdut.node1 0 {vnode1}
vhold2 xdut.node2 0 {vnode2}
vhold3 xdut.node3 0 {vnode3}
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1

* The noise analysis needs an input with an AC value. It only scales the
* input-referred noise, which is not used.
vac acin 0 dc 0 ac 1
rac acin 0 1k

* Each run gives one spectrum plot and one integrated plot, so the spectra
* are noise1, noise3 and noise5. The last argument keeps each device's part.
.control
set filetype=binary
op
print i(vhold1) i(vhold2) i(vhold3)
noise v(sense1) vac dec 4 1k 100g 1
noise v(sense2) vac dec 4 1k 100g 1
noise v(sense3) vac dec 4 1k 100g 1
setplot noise1
write ring_noise_node1.raw
setplot noise3
write ring_noise_node2.raw
setplot noise5
write ring_noise_node3.raw
.endc

.end
