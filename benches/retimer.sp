* retimer bench: release delays, rel_ring edge and power at one trim code
.include spice/refbuf.sp
.include spice/retimer.sp

.param code=0

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------
vsup  vdd 0        {vdd}
vmeas vdd vdd_ret  0

* ---------------------------------------------------------------------------
* reference and controls
* ---------------------------------------------------------------------------
vref   ref_src 0 pulse(0 {vdd} 1n 25p 25p 1975p 4n)
rref   ref_src ref_in 50
xref   ref_in ref vdd 0 refbuf

* The edge at 1 ns loads standby, the edge at 5 ns releases and the edge
* at 9 ns returns to standby.
vrun   run_src 0 pwl(0 0 3n 0 3.025n {vdd} 7n {vdd} 7.025n 0)
rring  run_src run_ring 100
rdiv   run_src run_div  100

vtrim4 trim4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3_src 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim2 trim2_src 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim1 trim1_src 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim0 trim0_src 0 {vdd*(floor(code)    - 2*floor(code/2))}
rtrim4 trim4_src trim4 100
rtrim3 trim3_src trim3 100
rtrim2 trim2_src trim2 100
rtrim1 trim1_src trim1 100
rtrim0 trim0_src trim0 100

* ---------------------------------------------------------------------------
* retimer and its loads
* ---------------------------------------------------------------------------
xdut ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div vdd_ret 0 retimer

xring rel_ring ring_node vdd 0 retimer_load_nand
xdiv4 rel_div div4_node vdd 0 retimer_load_inv2
xdiv6 rel_div div6_node vdd 0 retimer_load_inv2

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
* The flops power up in either state, and at slow-cold the operating point
* needs more than the default 100 iterations to find one.
.option method=trap itl1=1000
.tran 0.5p 12.5n 0 1p

.meas tran ring_delay_s trig v(ref) val={vdd/2} rise=2 targ v(rel_ring) val={vdd/2} rise=1
.meas tran div_delay_s  trig v(ref) val={vdd/2} rise=2 targ v(rel_div)  val={vdd/2} rise=1
.meas tran edge_s       trig v(rel_ring) val={0.1*vdd} rise=1 targ v(rel_ring) val={0.9*vdd} rise=1
.meas tran supply_a     avg i(vmeas) from=4.5n to=12.5n

.meas tran ring_delay_ps param='ring_delay_s*1e12'
.meas tran div_delay_ps  param='div_delay_s*1e12'
.meas tran div_ahead_ps   param='(ring_delay_s - div_delay_s)*1e12'
.meas tran rel_edge_ps   param='edge_s*1e12'
.meas tran power_uw      param='supply_a*vdd*1e6'
.end
