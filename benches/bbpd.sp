* bang-bang phase detector testbench
* ---------------------------------------------------------------------------
* bbpd.sp  detector decision, clk-to-q and power
* ---------------------------------------------------------------------------
.include spice/refbuf.sp
.include spice/bbpd.sp
.option method=trap

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* offset moves the d edge against the clk edge at the sources. The skew that
* results at the detector pins is measured, not assumed.
.param offset = -20p
.param period = 4n
.param edge   = 25p
.param cdiv   = 1.2f

* supplies, the detector on its own meter
vsup  vdd   0      {vdd}
vpd   vdd   vddpd  0

* reference through the real buffer
vclk  csrc  0      pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclk  csrc  cin    50
xbuf  cin   clk    vdd 0 refbuf

* Edges 0, 2 and 4 force q high, low and high around the trial edges 1 and 3,
* so each trial starts from the opposite state. The source is inverted by the
* driver, and d falls while clk is still high.
vdat  dsrc  0      pwl(0 0 2.5n 0 {2.5n+edge} {vdd}
+                      {5n+offset} {vdd} {5n+offset+edge} 0 6.5n 0 {6.5n+edge} {vdd}
+                      {13n+offset} {vdd} {13n+offset+edge} 0 14.5n 0 {14.5n+edge} {vdd}
+                      16n {vdd} {16n+edge} 0)
rdat  dsrc  din    50
xdrv  din   d      vdd 0 bbpd_drv

* clk_div route and logic pin, which bring the d edge to 12 ps
cdiv  d     0      {cdiv*cscale}

* ---------------------------------------------------------------------------
* Detector and load
* ---------------------------------------------------------------------------
xdut  clk   d q qb vddpd 0 bbpd
xload q     qin    vdd 0 bbpd_load

.tran 1p 18n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* edge times at the pins
.meas tran tclk1    when v(clk)={vdd/2} rise=1 td=4.5n
.meas tran tclk3    when v(clk)={vdd/2} rise=1 td=12.5n
.meas tran td3      when v(d)={vdd/2}   rise=1 td={12.5n+offset}

* decisions at the falling clk edge, and held until the next rising one
.meas tran q1_v     find v(q) at=7n
.meas tran q3_v     find v(q) at=15n
.meas tran hold1_v  find v(q) at=8.9n
.meas tran hold3_v  find v(q) at=16.9n

* q falls after edge 1 or 2 and rises after edge 3 or 4, so both always exist
.meas tran tfall    when v(q)={vdd/2} fall=1 td=5n
.meas tran trise    when v(q)={vdd/2} rise=1 td=13n

* Edges 1 and 2 hold exactly one q transition for either decision.
.meas tran ipd      avg i(vpd) from=4n to=12n

.meas tran skew_ps     param='(td3-tclk3)*1e12'
.meas tran early       param='q3_v > vdd/2 ? 1 : 0'
.meas tran agree       param='(q1_v > vdd/2) == (q3_v > vdd/2) ? 1 : 0'
.meas tran clk_to_q_ps param='(q3_v > vdd/2 ? trise-tclk3 : tfall-tclk1)*1e12'
.meas tran power_uw    param='ipd*vdd*1e6'
.end
