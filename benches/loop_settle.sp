* settling run: behavioural ring and dividers, filter in d_cosim
* ---------------------------------------------------------------------------
* loop_settle.sp  settling run of the closed loop, ring and dividers fitted
* ---------------------------------------------------------------------------
* refbuf, retimer and bbpd are transistors. The ring, div4 and div678 are the
* behavioural models of build/cosim/loop_cosim.vvp with the filter, and the
* driver writes their fitted numbers into settle.params in the run folder.
* The reference edge at 4.5 ns releases the loop.
.include spice/refbuf.sp
.include spice/retimer.sp
.include spice/bbpd.sp
.option method=gear klu rshunt=1e10

* codes
.param trim    = 16

* timing
.param period  = 4n
.param edge    = 25p
.param tstop   = 725n
.param tstep   = 1p
.param div_rise = 15p
.param rline   = 1k
.param route   = 2f
.param dpin    = 0.559f

* supply
vsup vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, reset and release
* ---------------------------------------------------------------------------
vref ref_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rref ref_src ref_in 50
cref ref_in  0      50f

* The filter is preset by the first reference edge and held there until the
* run request, half a cycle before the release edge, because it steps only
* while it runs.
vrst    rst_src    0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
vpreset preset_src 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
vrun    run_src    0 pwl(0 0 {2.5n+edge/2} 0 {2.5n+3*edge/2} {vdd})
rrst    rst_src    rst_n    {rline}
crst    rst_n      0        {route}
rpreset preset_src preset   {rline}
cpreset preset     0        {route}
rring   run_src    run_ring {rline}
cring   run_ring   0        {route}
rdiv    run_src    run_div  {rline}
cdiv    run_div    0        {route}

* ---------------------------------------------------------------------------
* Static codes
* ---------------------------------------------------------------------------
vtrim4 trim4_src 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim3 trim3_src 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim2 trim2_src 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim1 trim1_src 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim0 trim0_src 0 {vdd*(trim - 2*floor(trim/2))}
rtrim4 trim4_src trim4 {rline}
rtrim3 trim3_src trim3 {rline}
rtrim2 trim2_src trim2 {rline}
rtrim1 trim1_src trim1 {rline}
rtrim0 trim0_src trim0 {rline}

* ---------------------------------------------------------------------------
* Transistor blocks and the stand-ins of the ring and divider inputs
* ---------------------------------------------------------------------------
xrefbuf  ref_in ref vdd 0 refbuf
xretimer ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div vdd 0 retimer
xbbpd    ref div early early_b vdd 0 bbpd

xload_ring rel_ring load_ring vdd 0 retimer_load_nand
xload_div1 rel_div  load_div1 vdd 0 retimer_load_inv2
xload_div2 rel_div  load_div2 vdd 0 retimer_load_inv2

* logic inputs: one flip-flop D pin and its route
cearly_pin    early   0 {dpin}
cearly_route  early   0 {route}
cearlyb_pin   early_b 0 {dpin}
cearlyb_route early_b 0 {route}

* ---------------------------------------------------------------------------
* Filter and behavioural blocks
* ---------------------------------------------------------------------------
.model in_bridge   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model code_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model div_bridge  dac_bridge(out_low=0 out_high={vdd} t_rise={div_rise} t_fall={div_rise})

* Inputs: rst_n, preset, run_ring, run_div, raw reference, clk_ref, early,
* rel_ring, rel_div, then ck, ck4 and div, which come from the models here.
ain [rst_n preset run_ring run_div ref ref early rel_ring rel_div 0 0 0]
+   [rst_d preset_d run_ring_d run_div_d raw_d clk_d early_d rel_ring_d rel_div_d ck_d ck4_d div_in_d] in_bridge

acosim [rst_d preset_d run_ring_d run_div_d raw_d clk_d early_d rel_ring_d rel_div_d ck_d ck4_d div_in_d]
+      [clk_ref_o rel_ring_o rel_div_o ck_o ck4_o div_d early_o prop1_d prop0_d narrow_d
+       fine63_d  fine62_d  fine61_d  fine60_d  fine59_d  fine58_d  fine57_d  fine56_d
+       fine55_d  fine54_d  fine53_d  fine52_d  fine51_d  fine50_d  fine49_d  fine48_d
+       fine47_d  fine46_d  fine45_d  fine44_d  fine43_d  fine42_d  fine41_d  fine40_d
+       fine39_d  fine38_d  fine37_d  fine36_d  fine35_d  fine34_d  fine33_d  fine32_d
+       fine31_d  fine30_d  fine29_d  fine28_d  fine27_d  fine26_d  fine25_d  fine24_d
+       fine23_d  fine22_d  fine21_d  fine20_d  fine19_d  fine18_d  fine17_d  fine16_d
+       fine15_d  fine14_d  fine13_d  fine12_d  fine11_d  fine10_d  fine9_d   fine8_d
+       fine7_d   fine6_d   fine5_d   fine4_d   fine3_d   fine2_d   fine1_d   fine0_d] loop

* d_cosim opens its files from the run folder, so the project is linked there
* from the include path before the run. A bridged div edge crosses half supply
* the d_cosim delay and half its ramp after model time, which the driver takes
* off the fitted div678 delay.
.model loop d_cosim simulation="ivlng" delay=1p
+      sim_args=["project/build/cosim/loop_cosim.vvp" "+params:settle.params" "+beh:ring:div4:div678"
+                "+show:narrow" "+out_advance:0" "+in_lag:1e-12" "+trace:settle.trace"]

adiv    [div_d]    [div]    div_bridge
anarrow [narrow_d] [narrow] code_bridge

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.tran 1p {tstop} 0 {tstep}
.save v(ref) v(div) v(early) v(narrow) i(vsup)
.control
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/loop_settle.sp && ln -sfn $dir project; true"
end
run
wrdata settle.txt v(ref) v(div) v(early) v(narrow) i(vsup)
rusage all
.endc

.end
