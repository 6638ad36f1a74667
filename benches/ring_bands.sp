* ring oscillator band sweep
* ---------------------------------------------------------------------------
* ring_bands.sp  ring band sweep: fine 0 and fine 64 at every coarse code of a span
* ---------------------------------------------------------------------------
* The ring bench's circuit is released once at coarse code first, fine 0, and
* the code lines then move while it runs: slot 2n holds code first+n at fine 0
* and slot 2n+1 the same code at fine 64, for n from 0 to ncodes-1, and the
* last slot holds code first+ncodes at fine 0. Each slot lasts tslot.
* lickstart/benches/ring.py reads a slot's frequency from the rising edges of
* ck after its first 0.4 ns, from the wrdata file, so that one run gives each
* code's fine range and its step to the next code.

* span
.param first  = 48
.param ncodes = 4

* timing: the first slot starts tstart after the release
.param trel   = 100p
.param redge  = 20p
.param tstart = 500p
.param tslot  = 1.2n
.param tstop  = {tstart + (2*ncodes + 1)*tslot}
* 2 ps: ratios within 0.3 % of those at 1 ps (coarse 64 to 67 at tt), at 0.6 of the time
.param tstep  = 2p
.param rline  = 1k

* supply
vsup vdd 0 {vdd}

* release, as the retimer drives it
vrel relin 0 pwl(0 0 {trel} 0 {trel+redge} {vdd})
rrel relin rel 100

* coarse and fine code lines, moving from slot to slot
.include benches/ring_band_codes.sp

* proportional lines off
rp1 0 prop1 {rline}
rp0 0 prop0 {rline}

* the ring and the clock inputs it drives, div4 counting and the gate open
.include benches/ring_loaded.sp

.tran {tstep} {tstop} 0 {tstep}
.save v(ck)
.control
run
wrdata ring_bands.txt v(ck)
rusage all
.endc

.end
