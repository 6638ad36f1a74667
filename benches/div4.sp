* divide-by-4 testbench
* ---------------------------------------------------------------------------
* div4.sp  divide-by-4 testbench: start map, timing and hold
* ---------------------------------------------------------------------------
.include spice/div4.sp
.option method=trap
* Stack nodes between off devices carry only leakage at -40 C, which is below
* the default pivot tolerance, so the held state fails to solve without this.
.option pivtol=1e-20 pivrel=1e-5
* At 0.665 V and -40 C the operating point needs more than the default 100
* iterations.
.option itl1=1000

* timing
.param freq     = 8e9
.param per      = {1/freq}
.param start    = 0
.param setup    = 20p
.param tstandby = 20n
.param nbefore  = 6
.param ncycles  = 40
.param tedge    = 15p
.param redge    = 20p
.param trel1    = 200p
.param tpre     = {trel1 + redge/2 + 50p}
.param trel0    = {tpre + nbefore*per + 100p}
.param trel2    = {trel0 + tstandby}
.param tmain    = {trel2 + redge/2 + setup}
.param tstop    = {tmain + (ncycles + 1)*per}
.param tsettle  = {trel0 + min(500p, tstandby/2)}
.param tlook    = {trel2 - 50p}
.param vmid     = {vdd/2}
.param start1   = {floor(start/2)}
.param start0   = {start - 2*floor(start/2)}

* supplies
vsup vdd  0       {vdd}
vdiv vdd  vdd_div 0

* ck: a short run, rest low through standby, then the measured run
vpre  ckpre 0     pulse(0 {vdd} {tpre-tedge/2}  {tedge} {tedge} {per/2-tedge} {per} {nbefore})
vmain ckin  ckpre pulse(0 {vdd} {tmain-tedge/2} {tedge} {tedge} {per/2-tedge} {per} {ncycles})
rck   ckin  ck    50

* release: up, down into standby, up again
vrel relin 0 pwl(0 0 {trel1} 0 {trel1+redge} {vdd} {trel0} {vdd} {trel0+redge} 0 {trel2} 0 {trel2+redge} {vdd})
rrel relin rel 100

* start code
vs1 s1in 0 {start1*vdd}
rs1 s1in s1 100
vs0 s0in 0 {start0*vdd}
rs0 s0in s0 100

* device under test and the two inputs it drives
xdut   ck rel s1 s0 q vdd_div 0 div4
xload1 q  load1 vdd 0 div4_load
xload2 q  load2 vdd 0 div4_load

.tran 0.5p {tstop} 0 1p

* ---------------------------------------------------------------------------
* first edge after release
* ---------------------------------------------------------------------------
* Edges are looked for from 50 ps before rel starts to rise, so that a ck
* edge ahead of rel (negative setup) is still counted as the first.
.meas tran rel_rise_s  when v(rel)=vmid rise=2
.meas tran ck_rise1_s  when v(ck)=vmid  rise=1  td={tlook}
.meas tran ck_rise17_s when v(ck)=vmid  rise=17 td={tlook}
.meas tran q_rise1_s   when v(q)=vmid   rise=1  td={tlook}
.meas tran ck_period_s param='(ck_rise17_s - ck_rise1_s)/16'
.meas tran setup_ps    param='1e12*(ck_rise1_s - rel_rise_s)'
.meas tran k0          param='floor((q_rise1_s - ck_rise1_s)/ck_period_s) + 1'
.meas tran tcq_first_ps param='1e12*(q_rise1_s - ck_rise1_s - (k0 - 1)*ck_period_s)'

* ---------------------------------------------------------------------------
* running
* ---------------------------------------------------------------------------
* q rise 5 follows ck rise k0 + 16.
.meas tran q_rise5_s when v(q)=vmid rise=5 td={tlook}
.meas tran q_fall5_s when v(q)=vmid fall=5 td={tlook}
.meas tran q_rise9_s when v(q)=vmid rise=9 td={tlook}
.meas tran tcq_ps         param='1e12*(q_rise5_s - ck_rise1_s - (k0 + 15)*ck_period_s)'
.meas tran first_shift_ps param='tcq_first_ps - tcq_ps'
.meas tran modulus        param='(q_rise9_s - q_rise5_s)/(4*ck_period_s)'
.meas tran q_freq_ghz     param='4e-9/(q_rise9_s - q_rise5_s)'
.meas tran duty_pct       param='400*(q_fall5_s - q_rise5_s)/(q_rise9_s - q_rise5_s)'
.meas tran q_rise_s   trig v(q) val={0.1*vdd} rise=5 td={tlook} targ v(q) val={0.9*vdd} rise=5 td={tlook}
.meas tran q_fall_s   trig v(q) val={0.9*vdd} fall=5 td={tlook} targ v(q) val={0.1*vdd} fall=5 td={tlook}
.meas tran q_rise_ps param='1e12*q_rise_s'
.meas tran q_fall_ps param='1e12*q_fall_s'

* 16 ck periods, exactly 4 of q
.meas tran supply_a avg i(vdiv) from={tmain + 16*per} to={tmain + 32*per}
.meas tran power_mw param='1e3*vdd*supply_a'

* charge the tap delivers on one rising edge, as a capacitance
.meas tran ck_charge_c integ i(vmain) from={tmain + 16*per - tedge} to={tmain + 16*per + per/4}
.meas tran ck_load_ff param='-1e15*ck_charge_c/vdd'

* ---------------------------------------------------------------------------
* standby
* ---------------------------------------------------------------------------
* Every held node must sit at a rail and stay there, and q must stay low
* until the first counted edge.
.meas tran hold_q_mv max v(q) from={tsettle} to={tmain}
.meas tran swing1  pp v(xdut.a)               from={tsettle} to={trel2}
.meas tran swing2  pp v(xdut.b)               from={tsettle} to={trel2}
.meas tran swing3  pp v(xdut.xfirst.node1)    from={tsettle} to={trel2}
.meas tran swing4  pp v(xdut.xfirst.node2)    from={tsettle} to={trel2}
.meas tran swing5  pp v(xdut.xsecond.node1)   from={tsettle} to={trel2}
.meas tran swing6  pp v(xdut.xsecond.node2)   from={tsettle} to={trel2}
.meas tran swing7  pp v(xdut.xout.mask)       from={tsettle} to={trel2}
.meas tran swing8  pp v(xdut.xout.mask_n)     from={tsettle} to={trel2}
.meas tran swing9  pp v(xdut.xout.nand)       from={tsettle} to={trel2}
.meas tran swing10 pp v(q)                    from={tsettle} to={trel2}
.meas tran level1  find v(xdut.a)             at={trel2}
.meas tran level2  find v(xdut.b)             at={trel2}
.meas tran level3  find v(xdut.xfirst.node1)  at={trel2}
.meas tran level4  find v(xdut.xfirst.node2)  at={trel2}
.meas tran level5  find v(xdut.xsecond.node1) at={trel2}
.meas tran level6  find v(xdut.xsecond.node2) at={trel2}
.meas tran level7  find v(xdut.xout.mask)     at={trel2}
.meas tran level8  find v(xdut.xout.mask_n)   at={trel2}
.meas tran level9  find v(xdut.xout.nand)     at={trel2}
.meas tran level10 find v(q)                  at={trel2}
.meas tran hold_drift_mv param='1e3*max(max(max(swing1, swing2), max(swing3, swing4)), max(max(max(swing5, swing6), max(swing7, swing8)), max(swing9, swing10)))'
.meas tran off1  param='min(level1, vdd - level1)'
.meas tran off2  param='min(level2, vdd - level2)'
.meas tran off3  param='min(level3, vdd - level3)'
.meas tran off4  param='min(level4, vdd - level4)'
.meas tran off5  param='min(level5, vdd - level5)'
.meas tran off6  param='min(level6, vdd - level6)'
.meas tran off7  param='min(level7, vdd - level7)'
.meas tran off8  param='min(level8, vdd - level8)'
.meas tran off9  param='min(level9, vdd - level9)'
.meas tran off10 param='min(level10, vdd - level10)'
.meas tran hold_rail_mv param='1e3*max(max(max(off1, off2), max(off3, off4)), max(max(max(off5, off6), max(off7, off8)), max(off9, off10)))'
.end
