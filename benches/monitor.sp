* monitor bench: cntfe on transistors, the frequency monitor logic in d_cosim
* ---------------------------------------------------------------------------
* monitor.sp  ck4 frequency monitor over one 32-cycle reference window
* ---------------------------------------------------------------------------
* The logic reads the image monitor_cosim.vvp from the run folder. One run
* holds one ck4 frequency, fck; the driver sets it and the time step. With
* test = 1 the self-test is requested on the second reference rise after
* rst_n, and the driver sets nlat to its result.
.include spice/cntfe.sp

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
.param fck    = 2e9       $ ck4 at its source, ratio 32
.param tper   = {1/fck}
.param tck0   = 600p      $ first ck4 rise at the source
.param tref   = 4n        $ 250 MHz reference
.param tref0  = 500p      $ start of the first reference rise
.param redge  = 25p
.param tclr   = 300p      $ clr falls, before ck4 starts
.param trst   = 1.5n      $ rst_n rises, between reference edges
.param sel    = 2         $ ratio 32
.param test   = 0         $ 1 requests the self-test
.param ttest  = {tref0+1.5*tref}
.param cpin   = 0.559f    $ a logic input: one flip-flop D pin
.param croute = 2f        $ and its route
.param tstep  = 1p

* Reference rises after rst_n up to the first result: two in the
* synchroniser, one for the first index, one for the first difference, one
* that starts the count, then the 32 of the window. The rise at tdone ends the
* window, and the outputs are read half a reference cycle after it. The
* self-test's windows of 31 and 33 cycles come first and add 64.
.param nlat   = 37
.param tdone  = {tref0+redge/2+nlat*tref}
.param tread  = {tdone+tref/2}
.param tstop  = {tdone+0.75*tref}

* ---------------------------------------------------------------------------
* supply and inputs
* ---------------------------------------------------------------------------
vsup  vdd  0 {vdd}

vck   sck  0 pulse(0 {vdd} {tck0-7.5p} 15p 15p {tper/2-15p} {tper})
rck   sck  ck4 100
cck   ck4  0 {cwire*cscale}

vclr  sclr 0 pwl(0 {vdd} {tclr-7.5p} {vdd} {tclr+7.5p} 0)
rclr  sclr clr 100
cclr  clr  0 {cwire*cscale}

* the reference with 50 ohm of drive on its net, as the loop bench has it
vref  sref 0 pulse(0 {vdd} {tref0} {redge} {redge} {tref/2-redge} {tref})
rref  sref ref 50
cref  ref  0 50f

* the logic's static controls
vrst    srst 0 pwl(0 0 {trst} 0 {trst+redge} {vdd})
rrst    srst rst_n 1k
vtest   stest 0 pwl(0 0 {ttest} 0 {ttest+redge} {vdd*test} {ttest+tref} {vdd*test} {ttest+tref+redge} 0)
rtest   stest test 1k
venable enable 0 {vdd}
vsel1   sel1 0 {vdd*floor(sel/2)}
vsel0   sel0 0 {vdd*(sel-2*floor(sel/2))}

* ---------------------------------------------------------------------------
* counter and its logic inputs
* ---------------------------------------------------------------------------
xdut  ck4 clr count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 cntfe

cpin7 count7 0 {cpin}
cpin6 count6 0 {cpin}
cpin5 count5 0 {cpin}
cpin4 count4 0 {cpin}
cpin3 count3 0 {cpin}
cpin2 count2 0 {cpin}
cpin1 count1 0 {cpin}
cpin0 count0 0 {cpin}
crt7  count7 0 {croute}
crt6  count6 0 {croute}
crt5  count5 0 {croute}
crt4  count4 0 {croute}
crt3  count3 0 {croute}
crt2  count2 0 {croute}
crt1  count1 0 {croute}
crt0  count0 0 {croute}

* ---------------------------------------------------------------------------
* logic
* ---------------------------------------------------------------------------
* Every bridge and the image have their delays set, since XSPICE gives 1 ns.
.model in_bridge  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

ain [rst_n enable test sel1 sel0 ref count7 count6 count5 count4 count3 count2 count1 count0]
+   [rst_d enable_d test_d sel1_d sel0_d ref_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d
+    count0_d]
+   in_bridge
alogic [rst_d enable_d test_d sel1_d sel0_d ref_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d
+       count0_d]
+      [done_d up_d down_d busy_d pass_d fail_d
+       total8_d total7_d total6_d total5_d total4_d total3_d total2_d total1_d total0_d
+       error9_d error8_d error7_d error6_d error5_d error4_d error3_d error2_d error1_d error0_d]
+      monitor
aout [done_d up_d down_d busy_d pass_d fail_d
+     total8_d total7_d total6_d total5_d total4_d total3_d total2_d total1_d total0_d
+     error9_d error8_d error7_d error6_d error5_d error4_d error3_d error2_d error1_d error0_d]
+    [done up down busy pass fail total8 total7 total6 total5 total4 total3 total2 total1 total0
+     error9 error8 error7 error6 error5 error4 error3 error2 error1 error0]
+    out_bridge
.model monitor d_cosim simulation="ivlng" delay=1p
+ sim_args=["monitor_cosim.vvp" "+trace:monitor.trace"]

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
* The shunt is that of the cntfe bench, without which the operating point
* search ends in NaN at ff and at cold for some states. The driver sets the
* largest step to 100 steps a cycle of ck4 at +2 % (see its notes).
.option method=trap rshunt=1e10
.tran {tstep} {tstop} 0 {tstep}

* usage lines for the cost a transistor and step, in place of a control
* block, with which the batch run simulated the deck twice
.option acct

.meas tran vdd_v    param='vdd'
.meas tran t_done   when v(done)={vdd/2} rise=1
.meas tran done_v   find v(done)    at={tread}
.meas tran up_v     find v(up)      at={tread}
.meas tran down_v   find v(down)    at={tread}
.meas tran total_v8 find v(total8)  at={tread}
.meas tran total_v7 find v(total7)  at={tread}
.meas tran total_v6 find v(total6)  at={tread}
.meas tran total_v5 find v(total5)  at={tread}
.meas tran total_v4 find v(total4)  at={tread}
.meas tran total_v3 find v(total3)  at={tread}
.meas tran total_v2 find v(total2)  at={tread}
.meas tran total_v1 find v(total1)  at={tread}
.meas tran total_v0 find v(total0)  at={tread}
.meas tran error_v9 find v(error9)  at={tread}
.meas tran error_v8 find v(error8)  at={tread}
.meas tran error_v7 find v(error7)  at={tread}
.meas tran error_v6 find v(error6)  at={tread}
.meas tran error_v5 find v(error5)  at={tread}
.meas tran error_v4 find v(error4)  at={tread}
.meas tran error_v3 find v(error3)  at={tread}
.meas tran error_v2 find v(error2)  at={tread}
.meas tran error_v1 find v(error1)  at={tread}
.meas tran error_v0 find v(error0)  at={tread}
.meas tran busy_v   find v(busy)    at={tread}
.meas tran pass_v   find v(pass)    at={tread}
.meas tran fail_v   find v(fail)    at={tread}
.meas tran tread_s  param='tread'
.end
