* bang-bang detector noise testbench
* ---------------------------------------------------------------------------
* bbpd_noise.sp  sampler noise at the start of evaluation
* ---------------------------------------------------------------------------
.include spice/bbpd.sp
* No KLU here, because it breaks the noise analysis.
.option rshunt=1e10

* supplies, the detector on its own meter as in the detector bench
vsup  vdd   0      {vdd}
vpd   vdd   vddpd  0

* clk high, evaluation under way, d low
vclk  clk   0      {vdd}
vd    d     0      0

xdut  clk   d q qb vddpd 0 bbpd
xload q     qin    vdd 0 bbpd_load

* The sampler input is held past the d buffer, whose own noise has a testbench
* of its own. The sense nodes are held at their precharged level, as at the
* start of evaluation, and the difference of their currents is the output.
vdsa  xdut.dsa 0   dc 0 ac 1
vsn   xdut.sn 0    {vdd}
vrn   xdut.rn 0    {vdd}
hdiff diff  0      poly(2) vsn vrn 0 1 -1

* The input level that balances the two currents, then the noise there.
.control
dc vdsa 0 1 0.1m
meas dc vbalance when v(diff)=0
alter vdsa dc = $&vbalance
op
print v(diff)
noise v(diff) vdsa dec 10 1k 1t
setplot noise1
wrdata bbpd_noise.txt inoise_spectrum
.endc

.end
