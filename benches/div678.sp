* div678 bench: preset release, modulus, clock to div
* ---------------------------------------------------------------------------
* div678.sp  6/7/8 counter bench
* ---------------------------------------------------------------------------
.include spice/div678.sp

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
.param sel   = 2
.param start = 0
.param fck   = 2e9
.param ahead = 300p
.param tper  = {1/fck}
.param trel  = 300p
.param tck0  = {trel+ahead}
.param nmod  = {(sel == 0) ? 6 : ((sel == 1) ? 7 : 8)}
.param tstop = {tck0+(9.25+nmod)*tper}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vload vddl 0 {vdd}

* ck4 stays low in standby
vck   sck  0 pulse(0 {vdd} {tck0-7.5p} 15p 15p {tper/2-15p} {tper})
rck   sck  ck4 100
vrel  srel 0 pwl(0 0 {trel-7.5p} 0 {trel+7.5p} {vdd})
rrel  srel rel 100

vsel1   ssel1   0 {vdd*floor(sel/2)}
vsel0   ssel0   0 {vdd*(sel-2*floor(sel/2))}
vstart2 sstart2 0 {vdd*floor(start/4)}
vstart1 sstart1 0 {vdd*(floor(start/2)-2*floor(start/4))}
vstart0 sstart0 0 {vdd*(start-2*floor(start/2))}
rsel1   ssel1   sel1   100
rsel0   ssel0   sel0   100
rstart2 sstart2 start2 100
rstart1 sstart1 start1 100
rstart0 sstart0 start0 100

cck   ck4  0 {cwire*cscale}
crel  rel  0 {cwire*cscale}

* ---------------------------------------------------------------------------
* counter and detector stand-in
* ---------------------------------------------------------------------------
xdut  ck4 rel sel1 sel0 start2 start1 start0 div vdd 0 div678
Nldp  dload div vddl vddl pmos_lvt l=20n nfin=4
Nldn  dload div 0    0    nmos_lvt l=20n nfin=4
cld   dload 0 {cwire*cscale}

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
* A 10 Gohm shunt on every node, because without it the operating point search
* ends in NaN at ff and at cold for some states. It adds about 0.2 % to the
* supply power.
.option method=trap rshunt=1e10
.tran 1p {tstop} 0 1p

* first edge and modulus
.meas tran t_ck1_s      when v(ck4)={vdd/2} rise=1
.meas tran t_div1_s     when v(div)={vdd/2} rise=1
.meas tran t_div2_s     when v(div)={vdd/2} rise=2
.meas tran m0           param='floor((t_div1_s-t_ck1_s)/tper)+1'
.meas tran modulus      param='(t_div2_s-t_div1_s)/tper'

* clock to div, settled and first edge
.meas tran tcq_ps       param='(t_div2_s-t_ck1_s-(m0+nmod-1)*tper)*1e12'
.meas tran tcq_first_ps param='(t_div1_s-t_ck1_s-(m0-1)*tper)*1e12'
.meas tran rise_ps      trig v(div) val={0.1*vdd} rise=2 targ v(div) val={0.9*vdd} rise=2

* standby level
.meas tran hold_v       max v(div) from=0 to={tck0}
.meas tran hold_mv      param='hold_v*1e3'

* power over one output period after the first edge, ck4 input charge
.meas tran ivdd_a       avg i(vsup) from={tck0+8.25*tper} to={tck0+(8.25+nmod)*tper}
.meas tran power_mw     param='-ivdd_a*vdd*1e3'
.meas tran qck_c        integ i(vck) from={tck0+7.75*tper} to={tck0+8.25*tper}
.meas tran ck4_load_ff  param='-qck_c/vdd*1e15'
.end
