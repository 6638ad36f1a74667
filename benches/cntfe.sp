* cntfe bench: count, clear while counting, resume
* ---------------------------------------------------------------------------
* cntfe.sp  Johnson counter front end bench
* ---------------------------------------------------------------------------
.include spice/cntfe.sp

* ---------------------------------------------------------------------------
* settings
* ---------------------------------------------------------------------------
.param fck   = 2e9
.param nfree = 20
.param tper  = {1/fck}
.param tclr0 = 300p
.param clr0  = 1
.param tck0  = 600p
.param tstop = {tck0+(nfree+4.5)*tper}

* clr rises while ck4 is high after edge nfree and falls mid low phase after
* edge nfree+2, so two edges arrive during the clear
.param tclr1 = {tck0+(nfree-0.6)*tper}
.param tclr2 = {tck0+(nfree+1.75)*tper}

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vload vddl 0 {vdd}

vck   sck  0 pulse(0 {vdd} {tck0-7.5p} 15p 15p {tper/2-15p} {tper})
rck   sck  ck4 100
* clr0 = 0 skips the first clear, so a state set by .ic is counted on from
vclr  sclr 0 pwl(0 {vdd*clr0} {tclr0-7.5p} {vdd*clr0} {tclr0+7.5p} 0
+                {tclr1-7.5p} 0 {tclr1+7.5p} {vdd} {tclr2-7.5p} {vdd} {tclr2+7.5p} 0)
rclr  sclr clr 100

cck   ck4 0 {cwire*cscale}
cclr  clr 0 {cwire*cscale}

* ---------------------------------------------------------------------------
* counter and logic stand-ins
* ---------------------------------------------------------------------------
xdut  ck4 clr count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 cntfe

.subckt standin in vddl vss
Np  out in vddl vddl pmos_lvt l=20n nfin=2
Nn  out in vss  vss  nmos_lvt l=20n nfin=2
cw  out vss {cwire*cscale}
.ends standin
xload7 count7 vddl 0 standin
xload6 count6 vddl 0 standin
xload5 count5 vddl 0 standin
xload4 count4 vddl 0 standin
xload3 count3 vddl 0 standin
xload2 count2 vddl 0 standin
xload1 count1 vddl 0 standin
xload0 count0 vddl 0 standin

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
* A 10 Gohm shunt on every node, because without it the operating point search
* ends in NaN at ff and at cold for some states. It adds about 0.2 % to the
* supply power.
.option method=trap rshunt=1e10
.tran 1p {tstop} 0 1p

* Johnson state after nfree edges, during the clear and three edges after it
.meas tran state_after_n_v0 find v(count0) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v1 find v(count1) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v2 find v(count2) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v3 find v(count3) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v4 find v(count4) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v5 find v(count5) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v6 find v(count6) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_v7 find v(count7) at={tck0+(nfree-0.7)*tper}
.meas tran state_after_n_ones param='(state_after_n_v0>vdd/2)+(state_after_n_v1>vdd/2)+(state_after_n_v2>vdd/2)+(state_after_n_v3>vdd/2)+(state_after_n_v4>vdd/2)+(state_after_n_v5>vdd/2)+(state_after_n_v6>vdd/2)+(state_after_n_v7>vdd/2)'
.meas tran state_after_n param='(state_after_n_v0>vdd/2) ? state_after_n_ones : (16-state_after_n_ones)*(state_after_n_ones>0)'
.meas tran state_in_clear_v0 find v(count0) at={tclr2-0.1*tper}
.meas tran state_in_clear_v1 find v(count1) at={tclr2-0.1*tper}
.meas tran state_in_clear_v2 find v(count2) at={tclr2-0.1*tper}
.meas tran state_in_clear_v3 find v(count3) at={tclr2-0.1*tper}
.meas tran state_in_clear_v4 find v(count4) at={tclr2-0.1*tper}
.meas tran state_in_clear_v5 find v(count5) at={tclr2-0.1*tper}
.meas tran state_in_clear_v6 find v(count6) at={tclr2-0.1*tper}
.meas tran state_in_clear_v7 find v(count7) at={tclr2-0.1*tper}
.meas tran state_in_clear_ones param='(state_in_clear_v0>vdd/2)+(state_in_clear_v1>vdd/2)+(state_in_clear_v2>vdd/2)+(state_in_clear_v3>vdd/2)+(state_in_clear_v4>vdd/2)+(state_in_clear_v5>vdd/2)+(state_in_clear_v6>vdd/2)+(state_in_clear_v7>vdd/2)'
.meas tran state_in_clear param='(state_in_clear_v0>vdd/2) ? state_in_clear_ones : (16-state_in_clear_ones)*(state_in_clear_ones>0)'
.meas tran state_resumed_v0 find v(count0) at={tstop-0.05*tper}
.meas tran state_resumed_v1 find v(count1) at={tstop-0.05*tper}
.meas tran state_resumed_v2 find v(count2) at={tstop-0.05*tper}
.meas tran state_resumed_v3 find v(count3) at={tstop-0.05*tper}
.meas tran state_resumed_v4 find v(count4) at={tstop-0.05*tper}
.meas tran state_resumed_v5 find v(count5) at={tstop-0.05*tper}
.meas tran state_resumed_v6 find v(count6) at={tstop-0.05*tper}
.meas tran state_resumed_v7 find v(count7) at={tstop-0.05*tper}
.meas tran state_resumed_ones param='(state_resumed_v0>vdd/2)+(state_resumed_v1>vdd/2)+(state_resumed_v2>vdd/2)+(state_resumed_v3>vdd/2)+(state_resumed_v4>vdd/2)+(state_resumed_v5>vdd/2)+(state_resumed_v6>vdd/2)+(state_resumed_v7>vdd/2)'
.meas tran state_resumed param='(state_resumed_v0>vdd/2) ? state_resumed_ones : (16-state_resumed_ones)*(state_resumed_ones>0)'

* clear delay (count3 is the last set bit after nfree = 20 edges)
.meas tran t_clr_s     when v(clr)={vdd/2} rise=1 td={tclr1-0.5*tper}
.meas tran t_low_s     when v(count3)={vdd/2} fall=1 td={tclr1-0.5*tper}
.meas tran clear_ps    param='(t_low_s-t_clr_s)*1e12'

* power over one full count cycle, ck4 input charge
.meas tran ivdd_a      avg i(vsup) from={tck0+2.25*tper} to={tck0+18.25*tper}
.meas tran power_mw    param='-ivdd_a*vdd*1e3'
.meas tran qck_c       integ i(vck) from={tck0+9.75*tper} to={tck0+10.25*tper}
.meas tran ck4_load_ff param='-qck_c/vdd*1e15'
.end
