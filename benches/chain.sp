* ring and dividers released once with static codes
* ---------------------------------------------------------------------------
* chain.sp  the loop's analog blocks released once, codes held
* ---------------------------------------------------------------------------
* Every analog block of the loop on transistors, loaded as in benches/loop.sp,
* with the codes held on static lines. The reference edge at 4.5 ns releases
* the ring and dividers, and the next one meets the first divided edge.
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

* codes
.param coarse = 64
.param nfine  = 32
.param prop   = 0
.param trim   = 16
.param sfour  = 0
.param seight = 7
.param sel    = 2

* timing
.param period = 4n
.param edge   = 25p
.param tstop  = 9.5n
.param tstep  = 2p
.param rline  = 1k
.param route  = 2f
.param dpin   = 0.559f

* supply
vsup vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Reference, reset and release
* ---------------------------------------------------------------------------
vref ref_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rref ref_src ref_in 50
cref ref_in  0      50f

* The run request changes half a cycle before the release edge, as the logic
* drives it after the edge before.
vrun run_src 0 pwl(0 0 {2.5n+edge/2} 0 {2.5n+3*edge/2} {vdd})
rrun_ring run_src  run_ring {rline}
crun_ring run_ring 0        {route}
rrun_div  run_src  run_div  {rline}
crun_div  run_div  0        {route}
vclr clr_src 0 pwl(0 {vdd} {2.5n+edge/2} {vdd} {2.5n+3*edge/2} 0)
rclr clr_src clr {rline}
cclr clr     0   {route}
vgate gate_en_src 0 {vdd}
rgate gate_en_src gate_en {rline}
cgate gate_en     0       {route}

* ---------------------------------------------------------------------------
* Static codes
* ---------------------------------------------------------------------------
.include benches/ring_codes.sp

* The logic's route on every code line, as in benches/loop.sp. The lines' load
* on the switch gates moves the ring by about 0.005 % (design notes, loop
* bench 13).
ccoarse6  coarse6 0 {route}
ccoarse5  coarse5 0 {route}
ccoarse4  coarse4 0 {route}
ccoarse3  coarse3 0 {route}
ccoarse2  coarse2 0 {route}
ccoarse1  coarse1 0 {route}
ccoarse0  coarse0 0 {route}
cfine63  fine63  0 {route}
cfine62  fine62  0 {route}
cfine61  fine61  0 {route}
cfine60  fine60  0 {route}
cfine59  fine59  0 {route}
cfine58  fine58  0 {route}
cfine57  fine57  0 {route}
cfine56  fine56  0 {route}
cfine55  fine55  0 {route}
cfine54  fine54  0 {route}
cfine53  fine53  0 {route}
cfine52  fine52  0 {route}
cfine51  fine51  0 {route}
cfine50  fine50  0 {route}
cfine49  fine49  0 {route}
cfine48  fine48  0 {route}
cfine47  fine47  0 {route}
cfine46  fine46  0 {route}
cfine45  fine45  0 {route}
cfine44  fine44  0 {route}
cfine43  fine43  0 {route}
cfine42  fine42  0 {route}
cfine41  fine41  0 {route}
cfine40  fine40  0 {route}
cfine39  fine39  0 {route}
cfine38  fine38  0 {route}
cfine37  fine37  0 {route}
cfine36  fine36  0 {route}
cfine35  fine35  0 {route}
cfine34  fine34  0 {route}
cfine33  fine33  0 {route}
cfine32  fine32  0 {route}
cfine31  fine31  0 {route}
cfine30  fine30  0 {route}
cfine29  fine29  0 {route}
cfine28  fine28  0 {route}
cfine27  fine27  0 {route}
cfine26  fine26  0 {route}
cfine25  fine25  0 {route}
cfine24  fine24  0 {route}
cfine23  fine23  0 {route}
cfine22  fine22  0 {route}
cfine21  fine21  0 {route}
cfine20  fine20  0 {route}
cfine19  fine19  0 {route}
cfine18  fine18  0 {route}
cfine17  fine17  0 {route}
cfine16  fine16  0 {route}
cfine15  fine15  0 {route}
cfine14  fine14  0 {route}
cfine13  fine13  0 {route}
cfine12  fine12  0 {route}
cfine11  fine11  0 {route}
cfine10  fine10  0 {route}
cfine9   fine9   0 {route}
cfine8   fine8   0 {route}
cfine7   fine7   0 {route}
cfine6   fine6   0 {route}
cfine5   fine5   0 {route}
cfine4   fine4   0 {route}
cfine3   fine3   0 {route}
cfine2   fine2   0 {route}
cfine1   fine1   0 {route}
cfine0   fine0   0 {route}
cprop1    prop1   0 {route}
cprop0    prop0   0 {route}

vp1 p1in 0 {vdd*floor(prop/2)}
rp1 p1in prop1 {rline}
vp0 p0in 0 {vdd*(prop - 2*floor(prop/2))}
rp0 p0in prop0 {rline}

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

vsfour1  sfour1_src  0 {vdd*floor(sfour/2)}
vsfour0  sfour0_src  0 {vdd*(sfour - 2*floor(sfour/2))}
vseight2 seight2_src 0 {vdd*floor(seight/4)}
vseight1 seight1_src 0 {vdd*(floor(seight/2) - 2*floor(seight/4))}
vseight0 seight0_src 0 {vdd*(seight - 2*floor(seight/2))}
vsel1    sel1_src    0 {vdd*floor(sel/2)}
vsel0    sel0_src    0 {vdd*(sel - 2*floor(sel/2))}
rsfour1  sfour1_src  sfour1  {rline}
rsfour0  sfour0_src  sfour0  {rline}
rseight2 seight2_src seight2 {rline}
rseight1 seight1_src seight1 {rline}
rseight0 seight0_src seight0 {rline}
rsel1    sel1_src    sel1    {rline}
rsel0    sel0_src    sel0    {rline}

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

* logic inputs: one flip-flop D pin and its route on each block output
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
* Run
* ---------------------------------------------------------------------------
.tran 1p {tstop} 0 {tstep}
.save v(ref) v(rel_ring) v(rel_div) v(ck) v(ck4) v(div) i(vsup)
.control
run
wrdata chain.txt v(ref) v(rel_ring) v(rel_div) v(ck) v(ck4) v(div) i(vsup)
rusage all
.endc

.end
