* bang-bang detector d buffer noise testbench
* ---------------------------------------------------------------------------
* bbpd_buffer_noise.sp  d buffer output noise at its switching point
* ---------------------------------------------------------------------------
.include spice/bbpd.sp
* No KLU here, because it breaks the noise analysis.
.option rshunt=1e10

* supplies, the detector on its own meter as in the detector bench
vsup  vdd   0      {vdd}
vpd   vdd   vddpd  0

* clk high, evaluation under way, d from the source
vclk  clk   0      {vdd}
vd    d     0      dc 0 ac 1

xdut  clk   d q qb vddpd 0 bbpd
xload q     qin    vdd 0 bbpd_load

* sense nodes held at their precharged level, their current difference read
vsn   xdut.sn 0    {vdd}
vrn   xdut.rn 0    {vdd}
hdiff diff  0      poly(2) vsn vrn 0 1 -1

* The d level that balances the sampler, then the buffer's output noise there.
.control
dc vd 0 1 0.1m
meas dc vbalance when v(diff)=0
alter vd dc = $&vbalance
op
print v(diff)
noise v(xdut.dsa) vd dec 10 1k 1t
setplot noise1
wrdata bbpd_buffer_noise.txt onoise_spectrum
.endc

.end
