* closed loop on transistors with the whole logic in d_cosim
* ---------------------------------------------------------------------------
* loop.sp  transistor loop: lock, phase step, standby and restart
* ---------------------------------------------------------------------------
* The driver writes reference.sp (the reference source with its phase step)
* and registers.txt (the register script) into the run folder, and sets
* tstop. The run ends once the logic raises done, the given number of
* compared edges after the second release.
.include spice/refbuf.sp
.include spice/retimer.sp
.include spice/bbpd.sp
.include spice/ring.sp
.include spice/div4.sp
.include spice/div678.sp
.include spice/cntfe.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
.option method=trap klu rshunt=1e10

.param tstop  = 200n
.param tstep  = 2p
.param rline  = 1k
.param route  = 2f
.param dpin   = 0.559f
.param edge   = 25p

* supply
vsup vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference and reset
* ---------------------------------------------------------------------------
.include reference.sp
rref ref_src ref_in 50
cref ref_in  0      50f

vrst rst_src 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd})
rrst rst_src rst_n {rline}
crst rst_n   0     {route}

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
xrefbuf  ref_in ref vdd 0 refbuf
xretimer ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div vdd 0 retimer
xbbpd    ref div early early_b vdd 0 bbpd
xring    rel_ring coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+        fine63    fine62    fine61    fine60    fine59    fine58    fine57    fine56
+        fine55    fine54    fine53    fine52    fine51    fine50    fine49    fine48
+        fine47    fine46    fine45    fine44    fine43    fine42    fine41    fine40
+        fine39    fine38    fine37    fine36    fine35    fine34    fine33    fine32
+        fine31    fine30    fine29    fine28    fine27    fine26    fine25    fine24
+        fine23    fine22    fine21    fine20    fine19    fine18    fine17    fine16
+        fine15    fine14    fine13    fine12    fine11    fine10    fine9     fine8
+        fine7     fine6     fine5     fine4     fine3     fine2     fine1     fine0
+        prop1 prop0 ck vdd 0 ring
xdiv4    ck rel_div sfour1 sfour0 ck4 vdd 0 div4
xdiv678  ck4 rel_div sel1 sel0 seight2 seight1 seight0 div vdd 0 div678
xcntfe   ck4 clr count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 cntfe
xckgate  ck gate_en gck vdd 0 ckgate
xoutbuf  gck ck_tx vdd 0 outbuf
cload    ck_tx 0 {10f*cscale}

* ---------------------------------------------------------------------------
* Logic inputs: one flip-flop D pin and its route on each block output
* ---------------------------------------------------------------------------
cearly_pin    early   0 {dpin}
cearly_route  early   0 {route}
cearlyb_pin   early_b 0 {dpin}
cearlyb_route early_b 0 {route}
cdiv_pin      div     0 {dpin}
cdiv_route    div     0 {route}
ccount7_pin   count7  0 {dpin}
ccount7_route count7  0 {route}
ccount6_pin   count6  0 {dpin}
ccount6_route count6  0 {route}
ccount5_pin   count5  0 {dpin}
ccount5_route count5  0 {route}
ccount4_pin   count4  0 {dpin}
ccount4_route count4  0 {route}
ccount3_pin   count3  0 {dpin}
ccount3_route count3  0 {route}
ccount2_pin   count2  0 {dpin}
ccount2_route count2  0 {route}
ccount1_pin   count1  0 {dpin}
ccount1_route count1  0 {route}
ccount0_pin   count0  0 {dpin}
ccount0_route count0  0 {route}

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
.model in_bridge   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model code_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

ain [rst_n ref div early count7 count6 count5 count4 count3 count2 count1 count0]
+   [rst_d ref_d div_d early_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] in_bridge

* Inputs: rst_n, clk_ref, clk_div, early, count[7:0]. Outputs: coarse[6:0],
* prop[1:0], run_ring, run_div, trim[4:0], sel[1:0], div4_start[1:0],
* div678_start[2:0], clr, gate_en, locked, narrow, done, then fine63 to fine0.
acosim [rst_d ref_d div_d early_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+      [coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d prop1_d prop0_d
+       run_ring_d run_div_d trim4_d trim3_d trim2_d trim1_d trim0_d sel1_d sel0_d sfour1_d sfour0_d
+       seight2_d seight1_d seight0_d clr_d gate_en_d locked_d narrow_d done_d
+       fine63_d  fine62_d  fine61_d  fine60_d  fine59_d  fine58_d  fine57_d  fine56_d
+       fine55_d  fine54_d  fine53_d  fine52_d  fine51_d  fine50_d  fine49_d  fine48_d
+       fine47_d  fine46_d  fine45_d  fine44_d  fine43_d  fine42_d  fine41_d  fine40_d
+       fine39_d  fine38_d  fine37_d  fine36_d  fine35_d  fine34_d  fine33_d  fine32_d
+       fine31_d  fine30_d  fine29_d  fine28_d  fine27_d  fine26_d  fine25_d  fine24_d
+       fine23_d  fine22_d  fine21_d  fine20_d  fine19_d  fine18_d  fine17_d  fine16_d
+       fine15_d  fine14_d  fine13_d  fine12_d  fine11_d  fine10_d  fine9_d   fine8_d
+       fine7_d   fine6_d   fine5_d   fine4_d   fine3_d   fine2_d   fine1_d   fine0_d] logic

* d_cosim opens its image from the run folder, so the project is linked
* there from the include path before the run.
.model logic d_cosim simulation="ivlng" delay=1p
+      sim_args=["project/build/cosim/logic_cosim.vvp" "+registers:registers.txt" "+trace:loop.trace"]

acontrol [coarse6_d coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d prop1_d prop0_d
+         run_ring_d run_div_d trim4_d trim3_d trim2_d trim1_d trim0_d sel1_d sel0_d sfour1_d sfour0_d
+         seight2_d seight1_d seight0_d clr_d gate_en_d locked_d narrow_d done_d]
+        [coarse6_src coarse5_src coarse4_src coarse3_src coarse2_src coarse1_src coarse0_src prop1_src prop0_src
+         run_ring_src run_div_src trim4_src trim3_src trim2_src trim1_src trim0_src sel1_src sel0_src
+         sfour1_src sfour0_src seight2_src seight1_src seight0_src clr_src gate_en_src locked narrow done]
+        code_bridge
afine [fine63_d  fine62_d  fine61_d  fine60_d  fine59_d  fine58_d  fine57_d  fine56_d
+      fine55_d  fine54_d  fine53_d  fine52_d  fine51_d  fine50_d  fine49_d  fine48_d
+      fine47_d  fine46_d  fine45_d  fine44_d  fine43_d  fine42_d  fine41_d  fine40_d
+      fine39_d  fine38_d  fine37_d  fine36_d  fine35_d  fine34_d  fine33_d  fine32_d
+      fine31_d  fine30_d  fine29_d  fine28_d  fine27_d  fine26_d  fine25_d  fine24_d
+      fine23_d  fine22_d  fine21_d  fine20_d  fine19_d  fine18_d  fine17_d  fine16_d
+      fine15_d  fine14_d  fine13_d  fine12_d  fine11_d  fine10_d  fine9_d   fine8_d
+      fine7_d   fine6_d   fine5_d   fine4_d   fine3_d   fine2_d   fine1_d   fine0_d]
+     [fine63_src fine62_src fine61_src fine60_src fine59_src fine58_src fine57_src fine56_src
+      fine55_src fine54_src fine53_src fine52_src fine51_src fine50_src fine49_src fine48_src
+      fine47_src fine46_src fine45_src fine44_src fine43_src fine42_src fine41_src fine40_src
+      fine39_src fine38_src fine37_src fine36_src fine35_src fine34_src fine33_src fine32_src
+      fine31_src fine30_src fine29_src fine28_src fine27_src fine26_src fine25_src fine24_src
+      fine23_src fine22_src fine21_src fine20_src fine19_src fine18_src fine17_src fine16_src
+      fine15_src fine14_src fine13_src fine12_src fine11_src fine10_src fine9_src fine8_src
+      fine7_src fine6_src fine5_src fine4_src fine3_src fine2_src fine1_src fine0_src]
+     code_bridge

* ---------------------------------------------------------------------------
* Logic outputs: output resistance and route of each line
* ---------------------------------------------------------------------------
rcoarse6   coarse6_src coarse6   {rline}
ccoarse6   coarse6       0 {route}
rcoarse5   coarse5_src coarse5   {rline}
ccoarse5   coarse5       0 {route}
rcoarse4   coarse4_src coarse4   {rline}
ccoarse4   coarse4       0 {route}
rcoarse3   coarse3_src coarse3   {rline}
ccoarse3   coarse3       0 {route}
rcoarse2   coarse2_src coarse2   {rline}
ccoarse2   coarse2       0 {route}
rcoarse1   coarse1_src coarse1   {rline}
ccoarse1   coarse1       0 {route}
rcoarse0   coarse0_src coarse0   {rline}
ccoarse0   coarse0       0 {route}
rprop1     prop1_src prop1     {rline}
cprop1     prop1         0 {route}
rprop0     prop0_src prop0     {rline}
cprop0     prop0         0 {route}
rrun_ring  run_ring_src run_ring  {rline}
crun_ring  run_ring      0 {route}
rrun_div   run_div_src run_div   {rline}
crun_div   run_div       0 {route}
rtrim4     trim4_src trim4     {rline}
ctrim4     trim4         0 {route}
rtrim3     trim3_src trim3     {rline}
ctrim3     trim3         0 {route}
rtrim2     trim2_src trim2     {rline}
ctrim2     trim2         0 {route}
rtrim1     trim1_src trim1     {rline}
ctrim1     trim1         0 {route}
rtrim0     trim0_src trim0     {rline}
ctrim0     trim0         0 {route}
rsel1      sel1_src sel1      {rline}
csel1      sel1          0 {route}
rsel0      sel0_src sel0      {rline}
csel0      sel0          0 {route}
rsfour1    sfour1_src sfour1    {rline}
csfour1    sfour1        0 {route}
rsfour0    sfour0_src sfour0    {rline}
csfour0    sfour0        0 {route}
rseight2   seight2_src seight2   {rline}
cseight2   seight2       0 {route}
rseight1   seight1_src seight1   {rline}
cseight1   seight1       0 {route}
rseight0   seight0_src seight0   {rline}
cseight0   seight0       0 {route}
rclr       clr_src clr       {rline}
cclr       clr           0 {route}
rgate_en   gate_en_src gate_en   {rline}
cgate_en   gate_en       0 {route}

* fine code lines
rfine63   fine63_src fine63  {rline}
cfine63   fine63          0 {route}
rfine62   fine62_src fine62  {rline}
cfine62   fine62          0 {route}
rfine61   fine61_src fine61  {rline}
cfine61   fine61          0 {route}
rfine60   fine60_src fine60  {rline}
cfine60   fine60          0 {route}
rfine59   fine59_src fine59  {rline}
cfine59   fine59          0 {route}
rfine58   fine58_src fine58  {rline}
cfine58   fine58          0 {route}
rfine57   fine57_src fine57  {rline}
cfine57   fine57          0 {route}
rfine56   fine56_src fine56  {rline}
cfine56   fine56          0 {route}
rfine55   fine55_src fine55  {rline}
cfine55   fine55          0 {route}
rfine54   fine54_src fine54  {rline}
cfine54   fine54          0 {route}
rfine53   fine53_src fine53  {rline}
cfine53   fine53          0 {route}
rfine52   fine52_src fine52  {rline}
cfine52   fine52          0 {route}
rfine51   fine51_src fine51  {rline}
cfine51   fine51          0 {route}
rfine50   fine50_src fine50  {rline}
cfine50   fine50          0 {route}
rfine49   fine49_src fine49  {rline}
cfine49   fine49          0 {route}
rfine48   fine48_src fine48  {rline}
cfine48   fine48          0 {route}
rfine47   fine47_src fine47  {rline}
cfine47   fine47          0 {route}
rfine46   fine46_src fine46  {rline}
cfine46   fine46          0 {route}
rfine45   fine45_src fine45  {rline}
cfine45   fine45          0 {route}
rfine44   fine44_src fine44  {rline}
cfine44   fine44          0 {route}
rfine43   fine43_src fine43  {rline}
cfine43   fine43          0 {route}
rfine42   fine42_src fine42  {rline}
cfine42   fine42          0 {route}
rfine41   fine41_src fine41  {rline}
cfine41   fine41          0 {route}
rfine40   fine40_src fine40  {rline}
cfine40   fine40          0 {route}
rfine39   fine39_src fine39  {rline}
cfine39   fine39          0 {route}
rfine38   fine38_src fine38  {rline}
cfine38   fine38          0 {route}
rfine37   fine37_src fine37  {rline}
cfine37   fine37          0 {route}
rfine36   fine36_src fine36  {rline}
cfine36   fine36          0 {route}
rfine35   fine35_src fine35  {rline}
cfine35   fine35          0 {route}
rfine34   fine34_src fine34  {rline}
cfine34   fine34          0 {route}
rfine33   fine33_src fine33  {rline}
cfine33   fine33          0 {route}
rfine32   fine32_src fine32  {rline}
cfine32   fine32          0 {route}
rfine31   fine31_src fine31  {rline}
cfine31   fine31          0 {route}
rfine30   fine30_src fine30  {rline}
cfine30   fine30          0 {route}
rfine29   fine29_src fine29  {rline}
cfine29   fine29          0 {route}
rfine28   fine28_src fine28  {rline}
cfine28   fine28          0 {route}
rfine27   fine27_src fine27  {rline}
cfine27   fine27          0 {route}
rfine26   fine26_src fine26  {rline}
cfine26   fine26          0 {route}
rfine25   fine25_src fine25  {rline}
cfine25   fine25          0 {route}
rfine24   fine24_src fine24  {rline}
cfine24   fine24          0 {route}
rfine23   fine23_src fine23  {rline}
cfine23   fine23          0 {route}
rfine22   fine22_src fine22  {rline}
cfine22   fine22          0 {route}
rfine21   fine21_src fine21  {rline}
cfine21   fine21          0 {route}
rfine20   fine20_src fine20  {rline}
cfine20   fine20          0 {route}
rfine19   fine19_src fine19  {rline}
cfine19   fine19          0 {route}
rfine18   fine18_src fine18  {rline}
cfine18   fine18          0 {route}
rfine17   fine17_src fine17  {rline}
cfine17   fine17          0 {route}
rfine16   fine16_src fine16  {rline}
cfine16   fine16          0 {route}
rfine15   fine15_src fine15  {rline}
cfine15   fine15          0 {route}
rfine14   fine14_src fine14  {rline}
cfine14   fine14          0 {route}
rfine13   fine13_src fine13  {rline}
cfine13   fine13          0 {route}
rfine12   fine12_src fine12  {rline}
cfine12   fine12          0 {route}
rfine11   fine11_src fine11  {rline}
cfine11   fine11          0 {route}
rfine10   fine10_src fine10  {rline}
cfine10   fine10          0 {route}
rfine9    fine9_src fine9   {rline}
cfine9    fine9           0 {route}
rfine8    fine8_src fine8   {rline}
cfine8    fine8           0 {route}
rfine7    fine7_src fine7   {rline}
cfine7    fine7           0 {route}
rfine6    fine6_src fine6   {rline}
cfine6    fine6           0 {route}
rfine5    fine5_src fine5   {rline}
cfine5    fine5           0 {route}
rfine4    fine4_src fine4   {rline}
cfine4    fine4           0 {route}
rfine3    fine3_src fine3   {rline}
cfine3    fine3           0 {route}
rfine2    fine2_src fine2   {rline}
cfine2    fine2           0 {route}
rfine1    fine1_src fine1   {rline}
cfine1    fine1           0 {route}
rfine0    fine0_src fine0   {rline}
cfine0    fine0           0 {route}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.tran 1p {tstop} 0 {tstep}
.save v(ref) v(div) v(ck) v(early) v(rel_ring) v(rel_div) v(gate_en) v(ck_tx) v(locked) v(narrow) v(done) i(vsup)

.control
foreach dir $sourcepath
  shell sh -c "test -f $dir/benches/loop.sp && ln -sfn $dir project; true"
end
stop when v(done) > 0.3
run
wrdata loop.txt v(ref) v(div) v(ck) v(early) v(rel_ring) v(rel_div) v(gate_en) v(ck_tx) v(locked) v(narrow) v(done) i(vsup)
rusage all
.endc

.end
