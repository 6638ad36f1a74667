* reference buffer noise testbench
* ---------------------------------------------------------------------------
* refbuf_noise.sp  output slew and output noise at the switching point
* ---------------------------------------------------------------------------
.include spice/refbuf.sp
.include spice/bbpd.sp
.include spice/retimer.sp
* No KLU here, because it breaks the noise analysis. The retimer's flops need
* the longer operating-point search, as in the refbuf bench, and without KLU
* the shunt is needed as well for a transient operating point at ss.
.option method=trap itl1=1000 rshunt=1e10

vsup vdd 0 {vdd}

* reference from its receiver: 50 ohm into the reference net. The transient
* takes the pulse, the sweep and the noise run the DC value.
vref ref_src 0 dc 0 ac 1 pulse(0 {vdd} 0.5n 25p 25p 1.975n 4n)
rref ref_src ref_in 50
cref ref_in 0 50f

* buffer and the clocks it drives
xdut ref_in ref vdd 0 refbuf
xbbpd ref div early early_b vdd 0 bbpd
xret ref run run trim trim trim trim trim rel_ring rel_div vdd 0 retimer
vdiv div 0 0
vrun run 0 0
vtrim trim 0 0

* output hold at vdd/2
* The open output does not converge at its switching point at ff, so the sweep
* and the operating point hold it at vdd/2 through 1 ohm, and the input that
* sets the hold's current to zero is the switching point. The 1 MH inductor
* (6 Gohm at 1 kHz) keeps the hold off the noise run, and 1e15 ohm in the
* transient keeps it off the edge.
vhold hold 0 {vdd/2}
lhold hold hold_l 1e6
rhold hold_l ref 1e15

* Slew at the switching point on the rising output edge, then the input that
* holds the output there, then the output noise at that input.
.control
tran 0.25p 1.5n 0 0.25p
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let slope = deriv(v(ref))
meas tran slew_v_per_s find slope when v(ref)=$&half rise=1
meas tran rise_s trig v(ref) val=$&low rise=1 targ v(ref) val=$&high rise=1
alter rhold = 1
dc vref 0 1 0.25m
meas dc vswitch when i(vhold)=0 cross=1
alter vref dc = $&vswitch
op
print v(ref) i(vhold)
noise v(ref) vref dec 10 1k 1t
setplot noise1
wrdata refbuf_noise.txt onoise_spectrum
.endc

.end
