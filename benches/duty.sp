* duty cycle testbench
* ---------------------------------------------------------------------------
* duty.sp  duty cycle at the ring tap and the buffer output
* ---------------------------------------------------------------------------
.include spice/ring.sp
.include spice/div4.sp
.include spice/ckgate.sp
.include spice/outbuf.sp
.include spice/tx_route.sp
* The shunt gives floating bank nodes a defined operating point, without which it fails at ff.
* KLU, as in the loop decks: with the default sparse solver the operating point of seed 1 at ff
* failed on a singular matrix.
.option method=trap klu rshunt=1e10

* codes
.param coarse = 38
.param nfine  = 32

* timing (tper sets only the run length)
.param tper   = 125p
.param trel   = 20p
.param redge  = 20p
.param nset   = 3
.param tstop  = {trel + (nset + 4 + 1.5)*tper}
.param tstep  = 1p
.param vmid   = {vdd/2}
.param rline  = 1k

* transmitter load, behind route um of M4 when route is 10 or 50
.param load   = 10f
.param route  = 0

* supply
vsup vdd 0 {vdd}

* release, as the retimer drives it
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel relin rel 100

* gate enable
ven enin 0 {vdd}
ren enin en 100

* coarse and fine code lines
.include benches/ring_codes.sp

* proportional lines, both off
rp1 prop1 0 {rline}
rp0 prop0 0 {rline}

* ring, div4 counting from start 0, gate, buffer and transmitter load
xring rel coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ prop1 prop0 ck vdd 0 ring
xdiv4   ck    rel   0   0 ck4 vdd 0 div4
xload1  ck4   load1 vdd 0         div4_load
xload2  ck4   load2 vdd 0         div4_load
xckgate ck    en    gck vdd 0     ckgate
xoutbuf gck   ck_tx vdd 0         outbuf
* Any other route leaves ck_rx out, so the run fails on its measures.
.if (route == 0)
cload   ck_tx 0     {load*cscale}
.elseif (route == 10)
xroute  ck_tx ck_rx 0             tx_route_short
cload   ck_rx 0     {load*cscale}
.elseif (route == 50)
xroute  ck_tx ck_rx 0             tx_route
cload   ck_rx 0     {load*cscale}
.endif

* The standby state seeds the operating point, because Newton from zero can fail at -40 C.
.nodeset v(xring.node1)={vdd} v(xring.node2)=0 v(xring.node3)={vdd} v(xring.tap)={vdd} v(ck)=0
.tran {tstep} {tstop} 0 {tstep}

* ---------------------------------------------------------------------------
* ring tap
* ---------------------------------------------------------------------------
* Four whole periods (one of div4) from rise nset. ck and ck_tx are low in
* standby, so fall k always follows rise k.
.meas tran ck_rise0 when v(ck)=vmid rise={nset}
.meas tran ck_fall0 when v(ck)=vmid fall={nset}
.meas tran ck_rise1 when v(ck)=vmid rise={nset+1}
.meas tran ck_fall1 when v(ck)=vmid fall={nset+1}
.meas tran ck_rise2 when v(ck)=vmid rise={nset+2}
.meas tran ck_fall2 when v(ck)=vmid fall={nset+2}
.meas tran ck_rise3 when v(ck)=vmid rise={nset+3}
.meas tran ck_fall3 when v(ck)=vmid fall={nset+3}
.meas tran ck_rise4 when v(ck)=vmid rise={nset+4}
.meas tran ck_high    param='ck_fall0-ck_rise0 + ck_fall1-ck_rise1 + ck_fall2-ck_rise2 + ck_fall3-ck_rise3'
.meas tran ck_span    param='ck_rise4 - ck_rise0'
.meas tran duty_ck_pct param='100*ck_high/ck_span'
.meas tran freq_ghz    param='4e-9/ck_span'

* ---------------------------------------------------------------------------
* buffer output
* ---------------------------------------------------------------------------
* The gate passes or blocks the first ck pulse, depending on the state its
* latches take at the operating point, so ck_tx counts its own edges and its
* window may end a period after that of ck. With a route in, its edges are
* read at the transmitter pin (ck_rx).
.if (route == 0)
.meas tran tx_rise0 when v(ck_tx)=vmid rise={nset}
.meas tran tx_fall0 when v(ck_tx)=vmid fall={nset}
.meas tran tx_rise1 when v(ck_tx)=vmid rise={nset+1}
.meas tran tx_fall1 when v(ck_tx)=vmid fall={nset+1}
.meas tran tx_rise2 when v(ck_tx)=vmid rise={nset+2}
.meas tran tx_fall2 when v(ck_tx)=vmid fall={nset+2}
.meas tran tx_rise3 when v(ck_tx)=vmid rise={nset+3}
.meas tran tx_fall3 when v(ck_tx)=vmid fall={nset+3}
.meas tran tx_rise4 when v(ck_tx)=vmid rise={nset+4}
.else
.meas tran tx_rise0 when v(ck_rx)=vmid rise={nset}
.meas tran tx_fall0 when v(ck_rx)=vmid fall={nset}
.meas tran tx_rise1 when v(ck_rx)=vmid rise={nset+1}
.meas tran tx_fall1 when v(ck_rx)=vmid fall={nset+1}
.meas tran tx_rise2 when v(ck_rx)=vmid rise={nset+2}
.meas tran tx_fall2 when v(ck_rx)=vmid fall={nset+2}
.meas tran tx_rise3 when v(ck_rx)=vmid rise={nset+3}
.meas tran tx_fall3 when v(ck_rx)=vmid fall={nset+3}
.meas tran tx_rise4 when v(ck_rx)=vmid rise={nset+4}
.endif
.meas tran tx_high    param='tx_fall0-tx_rise0 + tx_fall1-tx_rise1 + tx_fall2-tx_rise2 + tx_fall3-tx_rise3'
.meas tran tx_span    param='tx_rise4 - tx_rise0'
.meas tran duty_pct    param='100*tx_high/tx_span'
.meas tran tx_freq_ghz param='4e-9/tx_span'

.end
