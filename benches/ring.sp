* ring oscillator testbench
* ---------------------------------------------------------------------------
* ring.sp  ring oscillator testbench: release, frequency, duty and power
* ---------------------------------------------------------------------------

* codes
.param coarse = 38
.param nfine  = 32
.param prop   = 0

* timing
.param trel   = 100p
.param redge  = 20p
.param nset   = 4
.param nwin   = 8
.param tstop  = 3n
.param tstep  = 1p
.param vmid   = {vdd/2}
.param rline  = 1k

* supply
vsup vdd 0 {vdd}

* release, as the retimer drives it
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel relin rel 100

* coarse and fine code lines
.include benches/ring_codes.sp

* proportional lines
vp1 p1in 0 {vdd*floor(prop/2)}
rp1 p1in prop1 {rline}
vp0 p0in 0 {vdd*(prop - 2*floor(prop/2))}
rp0 p0in prop0 {rline}

* the ring and the clock inputs it drives, div4 counting and the gate open
.include benches/ring_loaded.sp

* supply charge, for the power over whole periods
bcharge 0 charge i={-i(vsup)}
ccharge charge 0 1
.ic v(charge)=0

.tran {tstep} {tstop} 0 {tstep}

* ---------------------------------------------------------------------------
* release and first edges
* ---------------------------------------------------------------------------
.meas tran ck_hold_mv            find par('v(ck)*1e3') at={trel}
.meas tran rel_s                 when v(rel)=vmid rise=1
.meas tran rise1_s               when v(ck)=vmid rise=1
.meas tran rise2_s               when v(ck)=vmid rise=2
.meas tran start_delay_ps        param='(rise1_s - rel_s)*1e12'

* ---------------------------------------------------------------------------
* settled window
* ---------------------------------------------------------------------------
.meas tran first_s               when v(ck)=vmid rise=nset
.meas tran last_s                when v(ck)=vmid rise={nset+nwin}
.meas tran fall_s                when v(ck)=vmid fall=nset
.meas tran edge_s                trig v(ck) val={0.1*vdd} rise=nset targ v(ck) val={0.9*vdd} rise=nset
.meas tran q_first               find v(charge) when v(ck)=vmid rise=nset
.meas tran q_last                find v(charge) when v(ck)=vmid rise={nset+nwin}
.meas tran settled_period_ps     param='(last_s - first_s)/nwin*1e12'
.meas tran freq_ghz              param='nwin/(last_s - first_s)*1e-9'
.meas tran first_period_ps       param='(rise2_s - rise1_s)*1e12'
.meas tran first_period_error_ps param='first_period_ps - settled_period_ps'
.meas tran start_phase_error_ps  param='(first_s - rise1_s)*1e12 - (nset - 1)*settled_period_ps'
.meas tran duty_pct              param='(fall_s - first_s)*1e12/settled_period_ps*100'
.meas tran ck_edge_ps            param='edge_s*1e12'
.meas tran power_mw              param='vdd*(q_last - q_first)/(last_s - first_s)*1e3'

.end
