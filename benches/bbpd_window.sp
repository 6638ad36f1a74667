* bang-bang detector window testbench
* ---------------------------------------------------------------------------
* bbpd_window.sp  d slew at the sampling instant and the evaluation window
* ---------------------------------------------------------------------------
.include spice/refbuf.sp
.include spice/bbpd.sp
.option method=trap

* One clk edge and one d edge at the same source time, with the sources,
* driver and route of the detector bench.
.param offset = 0
.param edge   = 25p
.param cdiv   = 1.2f
.param tclk   = 1n

* supplies, the detector on its own meter
vsup  vdd   0      {vdd}
vpd   vdd   vddpd  0

* reference through the real buffer
vclk  csrc  0      pwl(0 0 {tclk} 0 {tclk+edge} {vdd})
rclk  csrc  cin    50
xbuf  cin   clk    vdd 0 refbuf

* The driver inverts, so d rises as its source falls.
vdat  dsrc  0      pwl(0 {vdd} {tclk+offset} {vdd} {tclk+offset+edge} 0)
rdat  dsrc  din    50
xdrv  din   d      vdd 0 bbpd_drv
cdiv  d     0      {cdiv*cscale}

xdut  clk   d q qb vddpd 0 bbpd
xload q     qin    vdd 0 bbpd_load

.tran 0.25p 1.3n 0 0.25p

* The sampler sees d where the buffered d crosses the reference level. The
* window ends when the first sense node has fallen a quarter of the supply,
* about where the p pair of the latch turns on and regeneration takes over.
.control
run
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let knee = 0.75*v(vdd)[0]
let d_slope = deriv(v(d))
let dsa_slope = deriv(v(xdut.dsa))
meas tran d_slew_v_per_s find d_slope when v(d)=$&half rise=1
meas tran t_sample when v(xdut.dsa)=v(xdut.ref) rise=1
meas tran dsa_slew_v_per_s find dsa_slope at=$&t_sample
meas tran dsa_edge_s trig v(xdut.dsa) val=$&low rise=1 targ v(xdut.dsa) val=$&high rise=1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_sn when v(xdut.sn)=$&knee fall=1
meas tran t_rn when v(xdut.rn)=$&knee fall=1
.endc

.end
