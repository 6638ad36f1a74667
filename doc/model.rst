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
