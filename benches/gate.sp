* clock gate and output buffer testbench
* ---------------------------------------------------------------------------
* gate.sp  clock gate testbench, enable swept over a period
* ---------------------------------------------------------------------------
.include spice/ckgate.sp
.include spice/outbuf.sp
.include spice/tx_route.sp
.option method=trap

* timing
.param freq  = 8e9
.param per   = {1/freq}
.param step  = 0
.param tedge = 25p
.param ton   = {4*per + step*per/16}
.param toff  = {ton + 4*per}
.param tre   = {toff + 4*per}
.param tlook = {tre + 3*per}
.param tstop = {tre + 9*per}
.param vmid  = {vdd/2}

* transmitter load, behind route um of M4 when route is 10 or 50
.param load  = 10f
.param route = 0

* supplies
vsup vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* clock through the ring tap stand-in
vck  ckin 0 pulse(0 {vdd} {per/4} 12p 12p {per/2-12p} {per})
rck  ckin ckdrv 100
xdrv ckdrv ck vdrv 0 ckgate_drv

* enable on, off and on again, every edge moved by step/16 of a period
ven  enin 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0 {tre} 0 {tre+tedge} {vdd})
ren  enin en 100

* gate, buffer and transmitter clock input (out)
xgate ck  en  gck vdd 0 ckgate

* With a route in, the buffer drives ck_tx and out stays the transmitter pin
* that every measure reads. Any other route leaves out undriven, so the run
* fails on its measures.
.if (route == 0)
xbuf   gck   out   vdd 0 outbuf
cload  out   0     {load*cscale}
.elseif (route == 10)
xbuf   gck   ck_tx vdd 0 outbuf
xroute ck_tx out   0     tx_route_short
cload  out   0     {load*cscale}
.elseif (route == 50)
xbuf   gck   ck_tx vdd 0 outbuf
xroute ck_tx out   0     tx_route
cload  out   0     {load*cscale}
.endif

.tran 0.2p {tstop} 0 0.5p

* ---------------------------------------------------------------------------
* output pulses
* ---------------------------------------------------------------------------
* Crossings 1 to 16 after a quiet start always span the first window, the gap
* and the first pulses of the second window, whatever the enable phase.
.meas tran c1  when v(out)=vmid cross=1  td={3*per}
.meas tran c2  when v(out)=vmid cross=2  td={3*per}
.meas tran c3  when v(out)=vmid cross=3  td={3*per}
.meas tran c4  when v(out)=vmid cross=4  td={3*per}
.meas tran c5  when v(out)=vmid cross=5  td={3*per}
.meas tran c6  when v(out)=vmid cross=6  td={3*per}
.meas tran c7  when v(out)=vmid cross=7  td={3*per}
.meas tran c8  when v(out)=vmid cross=8  td={3*per}
.meas tran c9  when v(out)=vmid cross=9  td={3*per}
.meas tran c10 when v(out)=vmid cross=10 td={3*per}
.meas tran c11 when v(out)=vmid cross=11 td={3*per}
.meas tran c12 when v(out)=vmid cross=12 td={3*per}
.meas tran c13 when v(out)=vmid cross=13 td={3*per}
.meas tran c14 when v(out)=vmid cross=14 td={3*per}
.meas tran c15 when v(out)=vmid cross=15 td={3*per}
.meas tran c16 when v(out)=vmid cross=16 td={3*per}
.meas tran shortest param='min(min(min(min(c2-c1, c3-c2), min(c4-c3, c5-c4)), min(min(c6-c5, c7-c6), min(c8-c7, c9-c8))),
+ min(min(min(c10-c9, c11-c10), min(c12-c11, c13-c12)), min(min(c14-c13, c15-c14), c16-c15)))'
.meas tran min_pulse_pct param='100*shortest/per'

* ---------------------------------------------------------------------------
* duty cycle while enabled, power
* ---------------------------------------------------------------------------
* Four whole periods after tlook. The first crossing is a rise when the signal
* sits low at tlook.
.meas tran dout_v  find v(out) at={tlook}
.meas tran dout_1  when v(out)=vmid cross=1 td={tlook}
.meas tran dout_2  when v(out)=vmid cross=2 td={tlook}
.meas tran dout_3  when v(out)=vmid cross=3 td={tlook}
.meas tran dout_4  when v(out)=vmid cross=4 td={tlook}
.meas tran dout_5  when v(out)=vmid cross=5 td={tlook}
.meas tran dout_6  when v(out)=vmid cross=6 td={tlook}
.meas tran dout_7  when v(out)=vmid cross=7 td={tlook}
.meas tran dout_8  when v(out)=vmid cross=8 td={tlook}
.meas tran dout_9  when v(out)=vmid cross=9 td={tlook}
.meas tran dout_odd param='dout_2-dout_1 + dout_4-dout_3 + dout_6-dout_5 + dout_8-dout_7'
.meas tran dout_all param='dout_9-dout_1'
.meas tran duty_pct param='100*(dout_v < vmid ? dout_odd : dout_all-dout_odd)/dout_all'

.meas tran dck_v  find v(ck) at={tlook}
.meas tran dck_1  when v(ck)=vmid cross=1 td={tlook}
.meas tran dck_2  when v(ck)=vmid cross=2 td={tlook}
.meas tran dck_3  when v(ck)=vmid cross=3 td={tlook}
.meas tran dck_4  when v(ck)=vmid cross=4 td={tlook}
.meas tran dck_5  when v(ck)=vmid cross=5 td={tlook}
.meas tran dck_6  when v(ck)=vmid cross=6 td={tlook}
.meas tran dck_7  when v(ck)=vmid cross=7 td={tlook}
.meas tran dck_8  when v(ck)=vmid cross=8 td={tlook}
.meas tran dck_9  when v(ck)=vmid cross=9 td={tlook}
.meas tran dck_odd param='dck_2-dck_1 + dck_4-dck_3 + dck_6-dck_5 + dck_8-dck_7'
.meas tran dck_all param='dck_9-dck_1'
.meas tran duty_ck_pct param='100*(dck_v < vmid ? dck_odd : dck_all-dck_odd)/dck_all'

.meas tran supply   avg i(vsup) from={tlook} to={tlook+4*per}
.meas tran power_mw param='-1e3*supply*vdd'
