* refbuf testbench: edge and delay into the detector and retimer clocks
* ---------------------------------------------------------------------------
* refbuf.sp  reference buffer testbench
* ---------------------------------------------------------------------------
.include spice/refbuf.sp
.include spice/bbpd.sp
.include spice/retimer.sp

vsup vdd 0 {vdd}

* reference from its receiver: 50 ohm into the reference net
vref ref_src 0 pulse(0 {vdd} 0.5n 25p 25p 1.975n 4n)
rref ref_src ref_in 50
cref ref_in 0 50f

* buffer and the clocks it drives
xdut ref_in ref vdd 0 refbuf
xbbpd ref div early early_b vdd 0 bbpd
xret ref run run trim trim trim trim trim rel_ring rel_div vdd 0 retimer
vdiv div 0 0
vrun run 0 0
vtrim trim 0 0

* The retimer's flops power up in either state. At slow-cold the operating
* point needs more than the default 100 iterations to find one, and at ff
* with the passives 20 % high it needs KLU as well.
.option method=trap itl1=1000 klu
.tran 1p 10n 0 1p

.meas tran rise_ps_s trig v(ref) val={0.1*vdd} rise=2 targ v(ref) val={0.9*vdd} rise=2
.meas tran fall_ps_s trig v(ref) val={0.9*vdd} fall=2 targ v(ref) val={0.1*vdd} fall=2
.meas tran delay_s   trig v(ref_in) val={vdd/2} rise=2 targ v(ref) val={vdd/2} rise=2
.meas tran supply_a  avg i(vsup) from=4.5n to=8.5n
.meas tran rise_ps   param='rise_ps_s*1e12'
.meas tran fall_ps   param='fall_ps_s*1e12'
.meas tran delay_ps  param='delay_s*1e12'
.meas tran power_uw  param='-supply_a*vdd*1e6'
.end
