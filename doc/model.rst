.. ---------------------------------------------------------------------------
.. model.rst  phase-domain noise model of the loop and the model bench
.. ---------------------------------------------------------------------------

================================
lickstart loop noise model
================================

1 Loop
======

The locked loop is modelled once a reference cycle (250 MHz) in the timing of
the divided edge, ``lickstart/phasenoise.py``. A decision made on reference
edge *k* reaches the ring's codes on edge *k* + 2, as the filter's RTL applies
it, and the period that it sets lasts until edge *k* + 3. With a decision
*d* = ±1 and ratio *N*,

    θ[k+1] = θ[k] + N (p d[k-2] + I[k]),   I[k] = I[k-1] + i d[k-2],

where *p* is half the gear's element step (an element is on for an early
decision and off for a late one) and *i* is the gear's integral step in ring
period. Writing β = N p and α = N i, and taking the detector as *d* = -K *x*
for a timing error *x* at its input, the open loop is

    L(z) = K z⁻² · z⁻¹ / (1 - z⁻¹) · (β + α / (1 - z⁻¹)).

The reference-to-output transfer is H = L / (1 + L) and the error transfer is
S = 1 / (1 + L). The bandwidth is the lowest frequency at which \|H\| falls to
-3 dB. The stability margin is given twice: as the factor by which K can grow
before a root of z² (z - 1)² + K ((β + α) z - β) leaves the unit circle, and
as the phase margin where \|L\| falls through 1.

The steps come from the block fits of ``lickstart/blockfit.py`` at the coarse
code where the fine and element steps were measured: ``fine_s`` for one fine
unit and ``prop_s`` for the quarter-unit and the unit element. The gains of
each gear follow from the register values, as the following table shows.

=======  =======================  ===========================  ===========================
gear     elements                 β                            α
=======  =======================  ===========================  ===========================
wide     ``prop_wide`` (3)        N (prop_s[0] + prop_s[1])/2  N ``ki_wide`` fine_s/64
narrow   ``prop_narrow`` (1)      N prop_s[0]/2                N ``ki_narrow`` fine_s/64
=======  =======================  ===========================  ===========================

2 Detector
==========

The sense-amplifier detector gives the sign of the timing error. It is
linearised for a Gaussian error of rms σ as K = sqrt(2/π)/σ, where σ is the
rms error at its input from every source together. Because σ depends on the
bandwidth and the bandwidth on K, σ is found by bisection in log σ until the
variance that the loop gives at K equals σ² to within 1e-10 in log σ.

The sign's own error, sgn(x) - K x, is uncorrelated with *x* and has a variance
of 1 - 2/π (in decisions squared). It is taken as white, referred to the
detector's input by 1/K, and reaches both the output and the detector's
input through H. Without it the linear model gave 19 % less jitter than the
time-domain run in a case that the detector's own noise dominates.

3 Noise sources
===============

The random sources are given as one-sided timing spectra up to half the
reference rate and pass the linear loop. The following table lists them.

==========  ========================================  =============  ===============
source      value                                     to the output  to the detector
==========  ========================================  =============  ===============
ring        L(f) = a/f² + b/f³ of the free-running    S              S
            ring at the lock code, every image above
            125 MHz folded in
reference   -150 dBc/Hz flat at 250 MHz (assumed)     H              S
refbuf      white timing noise on each edge           H              S
detector    white input-referred timing noise on      H              S
            each decision
decision    sgn(x) - K x, variance 1 - 2/π            H              H
==========  ========================================  =============  ===============

The ring, refbuf and detector figures come from ``lickstart.sources``
(``measure``) at the corner: the ring's impulse sensitivity from small charge
kicks and the device noise from ``.noise`` at its bias points, and the
input-referred noise of refbuf and the detector. They are estimates from
simulated sensitivities and device noise. The reference is not simulated:
its -150 dBc/Hz flat at 250 MHz is an assumption of the architecture, and
every jitter figure here carries it.

The fine bank's steps and the limit cycle are deterministic, and they come
from two noiseless runs of the nonlinear loop (section 4), each 8192 edges
after 4096 to settle. The run with the RTL's unit count carries the fine
bank (the wide gear's rounding, or the narrow gear's first-order sigma-delta
of the integral's fraction on one unit) together with the limit cycle, and
its mean square error at the detector is added to σ². The run with the
integral reaching the ring as a fractional unit count gives the limit cycle
alone. The fine bank's share of σ and of the jitter is what the first run
adds to the second in quadrature.

A white model of the quantisation in place of the runs gave a wide-gear σ a
third below the time-domain run, because rounding leaves a nearly constant
frequency error that the elements must carry for many cycles.

4 Nonlinear loop
================

The nonlinear loop runs edge by edge from the lock code. Its filter is the
RTL's arithmetic held in one gear, in 1/64 unit, with the integral clamped at
0 and 4096, the wide gear's rounding, the narrow gear's sigma-delta and the
element switched by the decision. ``tests/test_phasenoise.py`` checks it
edge for edge against ``lickstart/acquisition.py``, whose filter the RTL
checks in Icarus. The ring's period for each unit count and element code is
``lickstart.model.Parameters.ring_period`` at the fitted coarse code, so the
bank's own curvature is kept. The detector decides early when the divided
edge less the reference lies below the fitted offset, as ``lickstart/model.py``
does. Within the resolution it keeps its last decision, and the resolution is
the 19.5 fs bracket that the detector bench's bisection (``lickstart.benches.bbpd``,
run by the block fits) leaves around the threshold.

4.1 Spur
--------

``spur_dbc`` is the largest deterministic tone of the locked narrow gear,
taken from the quantised noiseless run with the detector's fitted offset and
resolution and the ring's steps from the block fits. It is read from a
flat-top spectrum of the divided edges' timing, each tone weighted by
sinc²(f/250 MHz) because the phase moves linearly between reference edges,
and given as the sideband of the 8 GHz output in dBc. Bins within 180 kHz of
the carrier are left out. The model has no disturbance inside a reference
cycle, so the tone at 250 MHz itself is zero in the model, and the largest
tone is one of the limit cycle or of the sigma-delta.

4.2 Time-domain check
---------------------

A seeded run of the quantised loop (``numpy.random.default_rng`` with seed
20261221, 32768 edges, the first 2048 dropped) draws every random source from
its spectrum: the ring's timing by spectral synthesis of its folded spectrum,
taken from zero at the first edge, and the reference with refbuf and the
detector as independent Gaussian samples. Its rms error at the detector and
its jitter are printed beside the linear model's with their difference.
``tests/test_phasenoise.py`` holds them within 10 % (σ) and 15 % (jitter) in
a case where the detector's noise dominates.

5 Figures
=========

5.1 Jitter
----------

The jitter is integrated from 1 to 100 MHz by ``lickstart.measure.integrated_jitter``
as sqrt(2 ∫ L df)/(2π f\ :sub:`c`), with L taken as a power law between grid
points. The output is the divided edges' timing once a reference cycle, so
the ring's noise above 125 MHz folds into the band. This overstates the
ring's share near 100 MHz by up to about 3 dB against the continuous output,
and it is the quantity that the time-domain check measures. The deterministic
sources are integrated from a Welch spectrum (4096-point Hann segments) of
their runs, and the sources are added in power.

5.2 Bench
---------

The model bench (``python3 -m lickstart.benches.model --out DIR``, ``--corner``
outside signoff, ``make model CORNER=ss``) measures the blocks at the corner
through ``lickstart.spice`` on three workers: the block fits
(``lickstart.blockfit.fits``), written into ``model_record.json`` in the run
folder, and beside them ``lickstart.sources.measure`` at the coarse code of the
search and fine code 32. The noise runs start as soon as the search has its
code, so the ring's ISF transient overlaps the other block runs. The lock code
lies 10 to 20 fine units away, which moves the ring's period by under 0.6 %.
It then builds the model and runs the logic's cold
start, the RTL in Icarus under cocotb with ``lickstart.harness`` around
``lickstart.model`` read from that record (``lickstart/benches/model_cases.py``),
at ratio 32 from reset release to the logic's ``narrow`` status. The following
table lists the judged figures.

==================  ========================================================  ========
figure              meaning                                                   limit
==================  ========================================================  ========
``jitter_ps``       narrow gear, 1 to 100 MHz, every source (estimate)        4.0 (ss)
``bw_wide_mhz``     -3 dB of H in the wide gear                               25
``bw_narrow_mhz``   -3 dB of H in the narrow gear                             25
``spur_dbc``        largest tone of the noiseless narrow gear                 -35
``coldstart_us``    reset release to the narrow gear, logic around the model  4.0 (ss)
==================  ========================================================  ========

The bench also prints σ at the detector for each gear with its share by
source, both stability margins, the ring's L(1 MHz), the jitter by source,
the time-domain check and its own minutes. Random jitter, σ and phase noise
are estimates from simulated sensitivities and device noise, and the
reference in them is assumed.

6 Results
=========

The following table gives the model bench's figures from the signoff run of
``.ci/run`` on a clean clone of commit 34696cf (2026-12-22), one run a
corner on three workers for its block runs and four for its bias and three
ISF runs. The
blocks are schematic, and every figure is a model figure. Random jitter, σ
and phase noise are estimates from simulated sensitivities and device noise,
and they carry the assumed reference. The noise sources were measured at
fine code 32 of the search's coarse code.

======================================================  ========  ==========  ==========  ==========
figure                                                  limit     tt          ss          ff
======================================================  ========  ==========  ==========  ==========
``jitter_ps``, narrow gear, 1 to 100 MHz (ps rms)       4.0 (ss)  1.62        2.01        1.29
``bw_wide_mhz`` (MHz)                                   25        21.55       20.54       29.03
``bw_narrow_mhz`` (MHz)                                 25        7.05        7.64        7.11
``spur_dbc`` (dBc)                                      -35       -40.9       -39.3       -49.0
frequency of that tone (MHz)                                      15.6        19.1        108.8
``coldstart_us``, reset release to the narrow gear      4.0 (ss)  2.84        3.10        2.79
σ at the detector, wide and narrow gear (ps)                      2.34, 1.68  3.08, 2.08  1.50, 1.36
gain margin, wide and narrow gear (dB)                            8.4, 17.4   8.8, 16.2   5.7, 17.7
phase margin, wide and narrow gear (degrees)                      46, 31      47, 38      37, 27
ring L(1 MHz) at fine 32 (dBc/Hz)                                 -83.5       -81.3       -85.7
ring flicker corner (kHz)                                         445         258         640
refbuf and detector noise (fs rms)                                80, 107     129, 194    57, 68
lock code, fine units                                             44.3        46.0        19.6
bench run time in signoff (minutes)                               8.0         6.7         8.1
======================================================  ========  ==========  ==========  ==========

The wide gear's row misses at ff, where the lock code falls within a
twentieth of a whole unit (section 7); it stands in ``signoff/pending``.

The ring's flicker and white noise set the jitter. The following table
gives the narrow gear's jitter from 1 to 100 MHz by source (ps rms, added in
power).

=============  =====  =====  =====
source         tt     ss     ff
=============  =====  =====  =====
ring           1.51   1.87   1.21
decision       0.44   0.53   0.38
fine bank      0.26   0.38   0.13
limit cycle    0.25   0.36   0.19
reference      0.11   0.11   0.12
detector       0.04   0.07   0.02
refbuf         0.03   0.04   0.02
total          1.62   2.01   1.29
=============  =====  =====  =====

The time-domain check of the same runs agrees with the linear model as the
following table shows (time-domain less linear, over linear).

===========================  =========  =========  =========
quantity                     tt         ss         ff
===========================  =========  =========  =========
σ, wide gear                 -7.3 %     -3.8 %     -1.0 %
jitter, wide gear            -2.2 %     +4.6 %     +2.2 %
σ, narrow gear               +9.9 %     +7.1 %     +8.1 %
jitter, narrow gear          +7.4 %     +5.9 %     +5.0 %
===========================  =========  =========  =========

``doc/img/phase_noise_ss.png`` is the ss run above, drawn by
``python3 -m lickstart.plots noise`` from the run's ``phase_noise.json``. It
shows the narrow gear's output phase noise by source and the free-running
ring, all model estimates.

7 Gains
=======

With the register defaults (``ki_wide`` 2, ``ki_narrow`` 1, ``prop_wide`` 3,
``prop_narrow`` 1) the narrow gear stays at 7.05, 7.64 and 7.11 MHz at tt, ss and ff
in the signoff run above, but the wide gear reached 29.03 MHz at ff (21.55 at
tt, 20.54 at ss). Its bandwidth
depends on where the lock code falls within a whole fine unit: the wide gear
rounds its integral to whole units, so near a whole code the fine bank rests
on one code, σ at the detector falls and the detector's linearised gain
rises. ``python3 -m lickstart.position`` (``make position``) moves the lock
code over one unit on a model bench's run folder. On the signoff run of
21a88db it gave the wide gear 18.9 to 29.7 MHz at ff, 19.2 to 28.7 at ss and
19.6 to 28.6 at tt, and the narrow gear, whose sigma-delta dithers the bank,
6.8 to 7.8 MHz at every corner (model figures). No register setting tried
met the row at every place with the present phase margin (design notes,
loop noise model 6), so the row stands in ``signoff/pending``.

The narrow gear's phase margin is the smallest at ff, where the quarter
element is only 0.25 of a unit.

With the quarter element drawn as a whole unit (the circuit fault
``tests/faults/ring_prop_unit.patch``) the narrow gear's element is four
times as large. In the fault run of the signoff run above the model bench
gave 26.16, 25.27 and 27.21 MHz in the narrow gear (tt, ss, ff), over the
row's 25 MHz at every corner, so the fault runs in every CI run and is
caught by the narrow gear's row. Its three model runs, two at a time, took
5.3 and 5.0 minutes (tt and ss side by side) and 4.2 minutes (ff), and the
fault group 9.3 minutes, with the ISF runs sharing their kicks among three
runs side by side (``doc/blocks.rst`` section 14.1).

8 Transient-noise check of the ring
===================================

The ring's L(f) of section 3 rests on its impulse sensitivity and on device
noise at bias points, and ngspice's devices are silent in a transient. The
check therefore places noise currents by hand at the ring's three nodes and
lets the free-running ring accumulate their effect over 4000 cycles.
``benches/ring_tnoise.sp`` holds the ring with the loads of the ISF bench's
reference copy, a supply of its own for the ring and one ``filesource`` a
node, whose voltage drives a current into the node. ``python3 -m
lickstart.tnoise`` (``make ring-noise-check CORNER=tt``) measures the
sources with ``lickstart.sources`` at the same code, writes each node's
current from a fixed seed, runs the deck with and without the currents, and
compares the accumulated jitter with what the ISF estimate predicts for the
same sources. Every figure of this section is an estimate from device noise
on the schematic.

8.1 Sources
-----------

Each node's current is the sum of the parts in the following table, drawn in
a fixed order from ``numpy.random.default_rng`` with seed 20261222.

=======  ==============================================  ===================================================
part     density                                         sequence
=======  ==============================================  ===================================================
white    S\ :sub:`white`\ (τ), the fitted white current  independent samples Δ = 1 ps apart of variance
         noise of every device on the node               S/(2Δ), linear between samples
flicker  K\ :sub:`d`\ (τ)/f of each device *d* on the    16 first-order processes with poles 3 a decade
         node, taken by their share of *b* until         from 30 kHz to 3 GHz, each of variance
         99.5 % of it is placed                          K ln 10\ :sup:`1/3` and started in its steady state
=======  ==============================================  ===================================================

At every corner the placed flicker devices are the five of each stage's
NAND (15 in all), and they carry 99.95 % of *b*. Linear interpolation gives
the white part the density S sinc⁴(fΔ), which is 6 % low at 96 GHz, the
ISF's twelfth harmonic. The prediction uses the ISF smoothed by the same
interpolation, which takes 0.05 % from c. The flicker sum lies within 4.5 %
of K/f from 300 kHz to 300 MHz, and its exact density enters the
prediction.

The densities depend on where the ring is in its cycle. Each sample is
scaled by the square root of its density at τ, the time since node1's last
rising edge, as in the ISF and the bias points. The edges come from a
noiseless run of the same deck over 200 cycles, so the modulation follows
the ring's own cycle. This is the estimate's own model of a cyclostationary
source (each device's noise a stationary process scaled by its bias), so the
comparison is like for like. It checks the ISF, the linearity of its kicks
and the cycle integrals, but neither that model nor the device noise, which
both methods share. The noisy ring drifts from the noiseless cycle by its
own jitter, by up to 13 ps at tt over the run. At tt, moving the densities
5 ps against the ISF moves c by 2.5 % and the flicker coefficient by 24 to
32 %.

8.2 Accumulated jitter
----------------------

The measure is σ²(k), the variance of t\ :sub:`i+k` - t\ :sub:`i` over the
N = 4001 node1 rising edges of one run, less its own mean. For a time
deviation of one-sided density S\ :sub:`x`\ (f) its expectation is

    E σ²(k) = ∫ S\ :sub:`x`\ (f) 4 sin²(π f k T) (1 - D(f)²) df,
    D(f) = sin(π f M T) / (M sin(π f T)),   M = N - k,

where D is the part that the run's own mean takes, and

    S\ :sub:`x`\ (f) = c / (2π² f²) + q r(f) / (2π² f³),   c = a / f0²,   q = b / f0²,

with *a* and *b* of L(f) = a/f² + b/f³ and r(f) the flicker sequence's
density over K/f. With white noise alone E σ²(k) is c k T less the mean's
share. ``lickstart.tnoise.expected_variance`` evaluates it for the placed
sources, which is the prediction below. The spread of one run's σ²(k) is
taken from 200 synthetic runs of the same c and q. c is read back from the
lags with at least 100 differences of their own where white noise gives 90 %
of the prediction (lags 1 to 20), each weighted by the inverse square of its
spread.

The floor run is the same deck with the currents off, and its σ²(k) is
subtracted in power. The noiseless ring's jitter is 1.3, 2.1 and 0.9 fs a
cycle at tt, ss and ff, and it grows to 103, 490 and 64 fs at lag 1000
against 2.72, 3.45 and 1.26 ps with the currents on, so it takes at most 2 %
of any variance. A
noise run at a 0.5 ps largest step over the first 1000 cycles at tt, from
the same samples, gave 0.98, 0.90 and 0.96 times the 1 ps run's σ²(k) at lags
1, 10 and 100, within the spread of 1000 cycles (4, 12 and 37 %). The two
runs' edges part by 0.72 ps rms, because a small difference of phase places
the same samples on other parts of the ISF.

8.3 Results
-----------

The following table compares the two methods at the lock code of each corner
in the signoff run of 34696cf. The ring's power is that of its own supply in
the floor run. A ratio is the transient's σ² over the prediction, with the
relative spread of one run beside it.

===========================================  =================  =================  =================
figure                                       tt                 ss                 ff
===========================================  =================  =================  =================
lock code, coarse and fine                   33, 44             8, 46              61, 20
ring frequency (GHz)                         8.009              8.011              8.004
ring supply power (mW)                       0.603              0.409              0.907
c, ISF estimate (10⁻¹⁷ s)                    4.75               9.19               2.60
c, transient (10⁻¹⁷ s)                       4.70 ± 0.10        9.82 ± 0.20        2.58 ± 0.05
ratio of c, transient over ISF estimate      0.99               1.07               0.99
σ(10), transient and predicted (fs)          250, 244           364, 339           190, 181
ratio and spread at lag 10                   1.05, 0.06         1.15, 0.06         1.10, 0.06
σ(100), transient and predicted (fs)         763, 776           1207, 1070         574, 579
ratio and spread at lag 100                  0.97, 0.19         1.27, 0.18         0.98, 0.19
σ(1000), transient and predicted (fs)        2723, 2220         3451, 2986         1262, 1697
ratio and spread at lag 1000                 1.50, 0.67         1.34, 0.67         0.55, 0.68
flicker share of the prediction, lag 1000    0.15               0.10               0.21
white L(1 MHz), ISF, transient (dBc/Hz)      -85.16, -85.21     -82.30, -82.00     -87.78, -87.82
L(1 MHz) and flicker corner, ISF estimate    -83.56, 444 kHz    -81.29, 259 kHz    -85.64, 638 kHz
===========================================  =================  =================  =================

The white coefficient agrees within 7 % at every corner, inside the 30 %
that the check allows, and the ISF estimate's L(1 MHz) at the lock code is
within 0.1 dB of the model bench's at fine 32 (section 6). At lags of 200 and
more one run holds too few independent differences to check the flicker
part, and the ratios there stay within 1.5 spreads.

At lags of 5 to 50 the transient lies above the prediction at every corner,
by up to 7 % at tt, 16 % at ff and 32 % at ss. At tt and ff this is within
two spreads. At ss the ratio rises from 1.05 at lag 1 to 1.32 at lag 50 and
1.27 at lag 100, which white and flicker noise alone give in about 3 % of
synthetic runs. The likely cause is a slow state of the ring that the kicks
of the ISF cannot see, because each kick's shift is read within four
periods. The floor run shows such a state: after the release its period
still rises by 5.9 fs at ss over about 1000 cycles, against 1.2 fs at tt and
0.4 fs at ff. The test currents of section 8.4 show it too, since their
period change falls by up to 11 % at ss, 6 % at tt and 3 % at ff from the
first to the second half of their run. Noise that moves such a state adds
frequency noise over tens to hundreds of cycles, so at ss the ISF estimate
may understate the ring's phase noise by 20 to 30 % in power at offsets of
about 10 to 100 MHz. The model is left as it is, because reading the kicks
over hundreds of cycles would lengthen the model bench well beyond its
present run time. The difference stands in ``signoff/pending``.

8.4 Flicker conversion
----------------------

The flicker coefficient rests on the DC part of h √K\ :sub:`d` for each
device, which one run of 4000 cycles cannot resolve. It is checked in the
time domain by a test current into every node, shaped as one device kind's
√K over the cycle with a peak of 2 µA, whose period change by the ISF is
-T mean(h i). Each kind runs at both signs over 60 cycles, and half the
difference of the two periods is compared (``--test-currents``). The
following table gives the ratio of the run's period change to the ISF's for
each kind, and *b* rebuilt from those ratios over the ISF estimate's *b*.

====================  ======  ======  ======
device kind           tt      ss      ff
====================  ======  ======  ======
``npa2`` (pull-up)    0.98    0.95    0.99
``npa1`` (pull-up)    1.00    0.96    1.00
``nna1`` (pull-down)  0.97    0.94    0.99
``nna2`` (pull-down)  0.97    0.93    0.99
``nnb`` (pull-down)   0.99    0.98    1.00
*b* rebuilt           0.96    0.90    0.98
====================  ======  ======  ======

Pull-up and pull-down devices convert with opposite signs, and every kind
agrees within 7 %, so the flicker coefficient stands within 10 %.

8.5 Figure of merit
-------------------

The figure of merit is FoM = -L(Δf) + 20 log10(f0/Δf) - 10 log10(P/1 mW),
taken with the white part of L at 1 MHz and P the ring's own supply power.
Hajimiri, Limotyrakis and Lee ("Jitter and Phase Noise in Ring Oscillators",
IEEE Journal of Solid-State Circuits, vol. 34, no. 6, 1999, in their
expression for single-ended CMOS rings) give L(Δf) = (8/(3η)) (kT/P)
(V\ :sub:`DD`/V\ :sub:`char`) (f0/Δf)², so that a ring's FoM is
10 log10(3η V\ :sub:`char` / (8 kT V\ :sub:`DD`) × 1 mW). With η = 1 and
V\ :sub:`char` = V\ :sub:`DD` this gives a ceiling, which the following table
compares with the ring.

==========================================  =======  =======  =======
figure                                      tt       ss       ff
==========================================  =======  =======  =======
FoM, ISF estimate (dB)                      165.4    164.2    166.3
FoM, transient (dB)                         165.5    164.0    166.3
ceiling of the ring bound (dB)              169.6    168.3    170.7
==========================================  =======  =======  =======

The ring lies 4.1 to 4.4 dB under the ceiling at every corner. With
V\ :sub:`char` a third of V\ :sub:`DD` the expression gives 164.8 dB at
25 °C, so the ring's FoM implies a V\ :sub:`char` of about 0.4 V\ :sub:`DD`
or more. V\ :sub:`char` of the ASAP7 devices was not derived here, and the
device noise that both methods share is the kit's own.

8.6 Runs
--------

The following table names the runs, all on the schematic. Each record in
``doc/runs`` (``ring_noise_check_*.txt`` and
``ring_flicker_conversion_*.txt``) holds its full command. The noise runs
measured the sources again at the lock code, and the conversion runs used
those sources.

======  ==========================================================  =======  ==========  =========
corner  command                                                     commit   date        processor
                                                                                         minutes
======  ==========================================================  =======  ==========  =========
tt      ``make ring-noise-check CORNER=tt STEP_CHECK=1``            3bc36b9  2026-12-22  115
ss      ``make ring-noise-check CORNER=ss TNOISE_WORKERS=1``        522c3d0  2026-12-22  80
ff      ``make ring-noise-check CORNER=ff TNOISE_WORKERS=1``        ada240b  2026-12-22  95
tt      ``python3 -m lickstart.tnoise --test-currents --no-noise``  5a9f0d4  2026-12-22  13
ss      the same                                                    5a9f0d4  2026-12-22  13
ff      the same                                                    5a9f0d4  2026-12-23  14
======  ==========================================================  =======  ==========  =========

The record of tt names 3bc36b9 with uncommitted changes, because the
changes of 522c3d0 to the printed figures were made while it ran.
