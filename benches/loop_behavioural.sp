* loop_behavioural: closed loop at 8.0 GHz with every analog block behavioural
* ---------------------------------------------------------------------------
* loop_behavioural.sp  all-behavioural closed loop through d_cosim
* ---------------------------------------------------------------------------
* Needs build/cosim/loop_cosim.vvp, which is built from benches/cosim,
* beh and rtl/lickstart_filter.sv. The cycle trace is written to
* loop_trace.txt in the run folder.

.param period = 4n
.param edge   = 25p
.param cycles = 400
.param tstop  = {45n + cycles*period + 1n}

vsup vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference
* ---------------------------------------------------------------------------
vref  ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rref  ref_src ref_in 50
cref  ref_in  0 {0.3f*cscale}

* The marker puts a time point on every 50 % crossing of the reference, and
* the bridge threshold sits 1 mV below half supply, so the raw reference
* switches exactly at the crossing instead of up to one step late.
vmark mark 0 pulse(0 1 {1n+edge/2} 1f 1f {period/2-1f} {period})
rmark mark 0 1k

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* reset to 10 ns, preset from 12 to 28 ns, release requested at 42 ns and
* taken by the reference edge at 45 ns
vrst    rst_src    0 pwl(0 0 10n 0 {10n+edge} {vdd})
vpreset preset_src 0 pwl(0 0 12n 0 {12n+edge} {vdd} 28n {vdd} {28n+edge} 0)
vring   ring_src   0 pwl(0 0 42n 0 {42n+edge} {vdd})
vdiv    div_src    0 pwl(0 0 42n 0 {42n+edge} {vdd})
rrst    rst_src    rst_n    100
rpreset preset_src preset   100
rring   ring_src   run_ring 100
rdiv    div_src    run_div  100

* ---------------------------------------------------------------------------
* Bridges and d_cosim
* ---------------------------------------------------------------------------
aref   [ref_in]  [ref_d]  ref_bridge
actl   [rst_n preset run_ring run_div 0] [rst_d preset_d run_ring_d run_div_d zero_d] ctl_bridge
.model ref_bridge adc_bridge(in_low={vdd/2-1m} in_high={vdd/2-1m} rise_delay=1p fall_delay=1p)
.model ctl_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* Inputs: rst_n, preset, run_ring, run_div, raw reference, then the seven
* transistor-side inputs (clk_ref, early, rel_ring, rel_div, ck, ck4, div),
* all unused here. Outputs: clk_ref, rel_ring, rel_div, ck, ck4, div, early,
* prop1, prop0, narrow, then fine63 to fine0.
acosim [rst_d preset_d run_ring_d run_div_d ref_d
+       zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+      [clk_ref_d rel_ring_d rel_div_d ck_d ck4_d div_d early_d prop1_d prop0_d narrow_d
+       fine63_d fine62_d fine61_d fine60_d fine59_d fine58_d fine57_d fine56_d
+       fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d fine49_d fine48_d
+       fine47_d fine46_d fine45_d fine44_d fine43_d fine42_d fine41_d fine40_d
+       fine39_d fine38_d fine37_d fine36_d fine35_d fine34_d fine33_d fine32_d
+       fine31_d fine30_d fine29_d fine28_d fine27_d fine26_d fine25_d fine24_d
+       fine23_d fine22_d fine21_d fine20_d fine19_d fine18_d fine17_d fine16_d
+       fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d  fine8_d
+       fine7_d  fine6_d  fine5_d  fine4_d  fine3_d  fine2_d  fine1_d  fine0_d] loop

* in_lag is the adc_bridge delay. The outputs here are only observed, so
* they carry no advance and every bridged edge crosses half supply 11 ps (the
* d_cosim delay and half the dac_bridge edge) after model time. An advance would
* put the divided edge just before the reference input near lock, where
* ivlng applies the input early and can drop an output.
.model loop d_cosim simulation="ivlng" delay=1p
+      sim_args=["project/build/cosim/loop_cosim.vvp"
+                "+params:project/tests/cases/beh_typical.params"
+                "+beh:refbuf:retimer:ring:div4:div678:bbpd"
+                "+show:clk_ref:div:prop:fine:narrow"
+                "+out_advance:0" "+in_lag:1e-12"
+                "+trace:loop_trace.txt"]

aout  [clk_ref_d div_d prop1_d prop0_d narrow_d] [clk_ref div prop1 prop0 narrow] out_bridge
acode [fine63_d fine62_d fine61_d fine60_d fine59_d fine58_d fine57_d fine56_d
+      fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d fine49_d fine48_d
+      fine47_d fine46_d fine45_d fine44_d fine43_d fine42_d fine41_d fine40_d
+      fine39_d fine38_d fine37_d fine36_d fine35_d fine34_d fine33_d fine32_d
+      fine31_d fine30_d fine29_d fine28_d fine27_d fine26_d fine25_d fine24_d
+      fine23_d fine22_d fine21_d fine20_d fine19_d fine18_d fine17_d fine16_d
+      fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d  fine8_d
+      fine7_d  fine6_d  fine5_d  fine4_d  fine3_d  fine2_d  fine1_d  fine0_d]
+     [fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56
+      fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48
+      fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40
+      fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+      fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24
+      fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+      fine15 fine14 fine13 fine12 fine11 fine10 fine9  fine8
+      fine7  fine6  fine5  fine4  fine3  fine2  fine1  fine0] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* unit count of the fine code
bunits units 0 v=(v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)
+ +v(fine8)+v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)
+ +v(fine16)+v(fine17)+v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)
+ +v(fine24)+v(fine25)+v(fine26)+v(fine27)+v(fine28)+v(fine29)+v(fine30)+v(fine31)
+ +v(fine32)+v(fine33)+v(fine34)+v(fine35)+v(fine36)+v(fine37)+v(fine38)+v(fine39)
+ +v(fine40)+v(fine41)+v(fine42)+v(fine43)+v(fine44)+v(fine45)+v(fine46)+v(fine47)
+ +v(fine48)+v(fine49)+v(fine50)+v(fine51)+v(fine52)+v(fine53)+v(fine54)+v(fine55)
+ +v(fine56)+v(fine57)+v(fine58)+v(fine59)+v(fine60)+v(fine61)+v(fine62)+v(fine63))/{vdd}

* d_cosim opens its files from the run folder, so the project is linked
* there from the include path before the run.
.control
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/loop_behavioural.sp && ln -sfn $dir project; true"
end
.endc

.option method=trap
.tran 1p {tstop}
.save v(clk_ref) v(div) v(narrow) v(units) v(prop1) v(prop0)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* Reference edge 12 (45 ns) releases the loop, and divided edge k meets
* reference edge k+12.
.meas tran t_ref_first  when v(clk_ref)={vdd/2} rise=13
.meas tran t_div_first  when v(div)={vdd/2}     rise=1
.meas tran t_ref_last   when v(clk_ref)={vdd/2} rise={cycles+11}
.meas tran t_div_last   when v(div)={vdd/2}     rise={cycles-1}
.meas tran t_shift      when v(narrow)={vdd/2}  rise=1
.meas tran units_last   find v(units) at={tstop-1n}
.meas tran error_first_ps param='(t_div_first-t_ref_first)*1e12'
.meas tran error_last_ps  param='(t_div_last-t_ref_last)*1e12'
.meas tran shift_cycles   param='(t_shift-t_ref_first)/period'
.meas tran units_final    param='units_last'
