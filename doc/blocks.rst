.. ---------------------------------------------------------------------------
.. blocks.rst  analog blocks of lickstart, ports and behaviour
.. ---------------------------------------------------------------------------

============================
lickstart analog blocks
============================

1 Conventions
=============

Every block is one hand-written SPICE subcircuit in ``spice/``, built from
xschem leaf cells, with its supplies ``vdd`` and ``vss`` last. Buses are
separate nodes with the most significant bit first. Every net that a leaf cell
drives carries ``cwire*cscale`` of wire load, and every net of the ring's
leaf cells (stage outputs and inner nets, coarse slices and their code
inverters, taps and the clock driver) carries ``cwire*cscale*ring_wire``. Ideal capacitors and resistors scale with
``cscale`` and ``rscale``, because the kit has no passive devices.

The figures quoted here are collected in sections 11 and 12 with the runs
that made them.

1.1 Junctions
-------------

Every transistor carries its source and drain junction areas and perimeters
(``ASEJ``, ``ADEJ``, ``PSEJ``, ``PDEJ``). The ASAP7 card sets ``bulkmod = 1``
and gives no junction parameters, so the capacitances are BSIM-CMG's defaults
(``CJS`` 5e-4 F/m², ``CJSWS`` 5e-10 F/m), and a device without areas would
have no junction load at all.

The geometry is that of the ASAP7 front end, "ASAP7: A 7-nm finFET predictive
process design kit" (Microelectronics Journal 53, 2016). The values were read
from the kit's design rule manual (release 1p7), section 3.3 for the fins
(width 7 nm, pitch 27 nm) and section 3.4 for the gate (length 20 nm, pitch
54 nm). The paper itself was not read here.

A device of *n* fins is taken as one finger whose active region is *W* wide,
and each source or drain as a rectangle *W* by *d*:

* *W* = (*n* - 1) × 27 nm + 7 nm, from the outer edge of the first fin to
  that of the last;
* *d* = 54 nm - 20 nm = 34 nm for a terminal with its own diffusion, and half
  of that, 17 nm, for a terminal that shares its diffusion with the next
  device of a series stack;
* area = *W* × *d*;
* perimeter = 2 *d* + *W* for a terminal of its own, whose far edge is the
  diffusion break, and 2 *d* for a shared one. The gate edge is not counted.

A terminal is shared exactly when its net is internal to the cell, reaches no
gate and joins two devices of the same type in series. The device symbols
compute the four values from ``nfin`` and two instance attributes, ``se`` and
``de`` (1 for a terminal of its own, 0 for a shared one), and
``tests/test_junctions.py`` checks every device of every leaf cell against
this rule.

2 Reference buffer (refbuf)
===========================

``refbuf in out vdd vss`` is two inverters of 3 and 8 fins. It drives the
detector clock, both retimer flip-flops and the logic's reference clock.

3 Retimer (retimer)
===================

``retimer ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div
vdd vss`` holds two static master-slave flip-flops clocked by the rising edge
of ``ref``. ``rel_div`` is the flopped ``run_div``. ``rel_ring`` is the flopped
``run_ring`` passed through the trim: a 20 kohm resistor charges a ramp node
loaded by 31 equal switched capacitors (grouped 16, 8, 4, 2 and 1 for the five
trim bits), and a balanced sense inverter with a 3, 2, 6 and 20 fin chain
drives the ring's 58 fins of gate on ``rel``. Because the ramp is
resistor-limited, the step follows the passives' corner as well as the
transistors', which keeps it between 5.4 ps (ff) and 14 ps (ss). The flops
settle either way at power-up, so one ``ref`` edge with the run inputs low
loads standby.

4 Ring oscillator (ring)
========================

``ring rel coarse6 .. coarse0 fine63 .. fine0 prop1 prop0 ck vdd vss`` is three
NAND stages. ``rel`` drives stage 1 only, and stages 2 and 3 have their second
input tied high, so each stage carries the same load. In standby (``rel`` low)
the nodes rest at 1, 0, 1 with one edge waiting and ``ck`` is low. On release
node 1 falls first and the first ``ck`` edge is rising.

Each stage pulls up through two 54-fin slvt devices in series and down
through three (the ``b`` device and two ``a`` devices), so both edges take
about the same time. The stacks lengthen the channel for flicker noise and
starve the stage lightly. A third device in the pull-up was tried and
dropped, because its gate load left too little of the node capacitance to
the banks once junctions were counted (design notes, ring 11). The banks are
spread over the three nodes.

* Coarse: seven binary bits. Each slice is a transmission gate onto a p and an
  n MOS capacitor, so the bank follows the transistor corner and loads both
  halves of the swing. A slice of weight *w* carries (*w* - 1) extra wire loads
  so that the weights stay binary. The switch drains are the only bank
  junctions on the ring nodes. Slices that keep them off the nodes, with the
  capacitor gates on the node and the switches behind them, tune too little
  (design notes, ring 12).
* Fine: 64 one-fin p varactors, unit *i* on node (*i* mod 3) + 1.
* Proportional: ``prop1`` is one fine unit, ``prop0`` an lvt p varactor less an
  rvt n varactor (about a quarter unit).

A code line at ``vdd`` adds capacitance and lowers the frequency. The tap is a
32-fin inverter on node 2 (with dummies on nodes 1 and 3) and a 16-fin driver.

5 Divide-by-4 (div4)
====================

``div4 ck rel start1 start0 q vdd vss`` is two TSPC divide-by-2 stages and a
mask latch. While ``rel`` is low every node is driven to a rail, so the held
state survives a long standby at 125 C. After release the first rising edge of
``q`` follows rising edge number ``start + 1`` of ``ck``, and ``q`` is then
``ck``/4. Two toggle stages give only two held states with ``q`` low, so the
mask latch keeps ``q`` low until the second stage has been low once, which
gives the other two.

6 Divide-by-6/7/8 (div678)
==========================

``div678 ck4 rel sel1 sel0 start2 start1 start0 div vdd vss`` is a binary
up-counter of three TSPC flip-flops whose state 7 loads 2, 1 or 0, for
modulus 6, 7 or 8 (``sel`` 0, 1, 2; ``sel`` 3 also gives 8), and an arming
latch. While ``rel`` is low, ``ck4`` rests low and a transmission gate in each
flip-flop drives its ``qb`` from a start bit, so every node is driven in
standby and ``div`` is low. ``qb`` is dynamic only from release to the first
``ck4`` edge, and the testbench releases across a 2 ns gap. After release the
first ``div`` rise follows ``ck4`` rising edge *m0*.

A held state with the counter's top bit set skips the states that the
modulus leaves out, so at moduli 6 and 7 the starts 4 to 7 give their first
edge 8 - modulus ``ck4`` edges sooner. The div678 bench
(``lickstart/benches/div678.py``) releases every start at every modulus and
counts the starts whose *m0* differs from the model's table
(``first_edge_misses``). The following table gives *m0* for each start code
at ss, from ``nice -n 10 python3 -m lickstart.benches.div678 --corner ss
--out build/runs/div678_ss`` at commit 73e090f on the schematic netlists,
with ``first_edge_misses`` 0 and moduli of 6.0021, 7.0022 and 8.0021. It is
the model's table (``lickstart.model.first_quarter``), from which the
sequencer's presets are taken.

=================  ===  ===  ===  ===  ===  ===  ===  ===
start              0    1    2    3    4    5    6    7
=================  ===  ===  ===  ===  ===  ===  ===  ===
modulus 8          1    2    3    4    5    6    7    8
modulus 7          1    2    3    4    4    5    6    7
modulus 6          1    2    3    4    3    4    5    6
=================  ===  ===  ===  ===  ===  ===  ===  ===

With div4's start the first divided edge can be placed on any of the 32 ring
edges at ratio 32.

7 Counter front end (cntfe)
===========================

``cntfe ck4 clr count7 .. count0 vdd vss`` is an eight-stage Johnson counter
(modulus 16) of TSPC flip-flops behind its own two-inverter clock buffer.
``clr`` holds each stage's precharge node low, so the count is zero whether
``ck4`` runs or rests. With ``clr`` low and ``ck4`` resting each stage holds
its state dynamically, so ``clr`` must be held while the ring is held. Stage 1 takes the majority of ``q0``, ``q1`` and not ``q4``,
which equals ``q0`` in every counting state and brings any other state into
the count within 13 edges.

8 Bang-bang detector (bbpd)
===========================

``bbpd clk d q qb vdd vss`` is a StrongARM sampler and a NAND set-reset latch.
``d`` passes two inverters, whose delay cancels the sampler's aperture delay,
and is compared with half supply from two diode-connected devices. ``q`` is 1
(early) when ``d`` rose before ``clk``. The logic samples ``q`` on the falling
reference edge.

9 Clock gate (ckgate)
=====================

``ckgate ck en gck vdd vss`` samples ``en`` on the rising edge of ``ck`` in a
static master-slave pair, passes it through a latch that is open while ``ck``
is low, and gates ``ck`` with a NAND and an inverter. The latch output can
move only while ``ck`` is low, so ``gck`` carries whole pulses. Every device
from ``ck`` to ``gck`` has at least 16 fins. ``en`` must fall at least two
``ck`` periods before the ring is held.

10 Output buffer (outbuf)
=========================

``outbuf in out vdd vss`` is two inverters (27 and 24 fins, then 51 and 48)
driving 10 fF and its wire. ``out`` follows ``in``.

The transmitter's clock pin can also sit behind a route of minimum-width M4
(24 nm), which ``spice/tx_route.sp`` models in five pi sections at two
lengths: ``tx_route near far vss`` is 50 um and ``tx_route_short near far
vss`` is 10 um. Their 20.3083 ohm and 0.189434 fF a micrometre are the M4
layer values of the OpenROAD flow platform for ASAP7 (``setRC.tcl``), so the
long route is 1.02 kohm and 9.47 fF and the short one 203 ohm and 1.89 fF
before ``rscale`` and ``cscale``. The gate and duty benches put 20 or 40 fF at
the far end when their deck parameter ``route`` is 10 or 50 (``--load 20`` or
``--load 40`` of their drivers, with ``--route 10`` or ``--route 50``, and 50
when it is not given) and then read every ``ck_tx`` edge at the pin. Any other
``route`` leaves the pin undriven, so the run fails on its measures, and the
drivers refuse any load or route that has no deck. With the defaults (``load``
10 fF, ``route`` 0) the decks are those of signoff. In runs at tt on
2026-12-22, both benches gave the same figures and measures to the last digit
at commit 756691f as at 957bb4e, before the short route was added.
``make load-report`` runs both benches at every corner, load and route and
writes the figures into ``doc/limits.rst``.

The step was checked against a finer one with 40 fF at each route. Behind the
long route, 0.1 ps in the gate deck at tt and 0.25 ps in the duty deck at ss
moved the pulse and duty by at most 0.011 % of a period, in single runs of each
deck at commit bccf7f0 on 2026-12-22. Behind the short route the same steps
moved the shortest pulse by 0.0001 % and the duty by at most 0.0073 %, in runs
of two enable steps of the gate deck and of the duty deck's nominal run at
commit 756691f on 2026-12-22.

11 Measured figures
===================

The figures below come from schematic runs in ngspice with the ASAP7 models,
with junction areas on every device. The ring, gate and duty rows are those
of the signoff run of CI on a clean clone (``build/signoff/lickstart/spec``),
which the README names; the two rows of the ring's tightest band come from
that of f934f77, whose ring bench sweeps every band that meets 6.0 to 8.0
GHz. The other rows come from the block drivers
(``python3 -m lickstart.benches.<block> --corner <corner>``), run on
2026-12-20 at each corner on the circuits of that signoff run. The
closed-loop figures are in the README, and the crossings in
``doc/runs/crossings.rst``.

The following table gives the figures at the three corners.

===============================================  ========  ========  ========
figure                                           tt        ss        ff
===============================================  ========  ========  ========
ring, lowest frequency (GHz)                     4.08      2.99      5.25
ring, highest frequency (GHz)                    11.90     9.06      14.84
ring, largest coarse step (%)                    1.42      1.49      1.35
ring, fine unit (%)                              0.0246    0.0297    0.0220
ring, fine range over step, tightest band        1.41      1.30      1.63
ring, coarse code of the tightest band           66        32        90
ring, quarter-unit element (units)               0.30      0.37      0.25
ring, one-unit element (units)                   1.00      1.00      1.02
ring, first period less settled period (ps)      1.32      1.25      1.28
ring, coarse code nearest 8.0 GHz                33        8         61
ring power at 8 GHz (mW)                         0.74      0.53      1.06
gate, shortest ``ck_tx`` pulse (% of period)     49.44     49.21     49.53
duty at ``ck_tx``, nominal (%)                   49.36     48.73     49.92
duty, worst of 20 mismatch seeds, shift (%)      0.46      0.62      0.40
refbuf rise, 10 to 90 % (ps)                     5.81      8.12      4.60
refbuf delay (ps)                                11.8      14.5      9.7
retimer trim step, mean (ps)                     8.80      13.10     5.46
retimer trim range (ps)                          273       406       169
bbpd offset (ps)                                 -0.31     -1.51     -0.44
bbpd resolution time for 1 ps (ps)               42.3      60.2      29.8
div4 clock to output (ps)                        46.0      64.0      34.1
div4 highest input tested and divided (GHz)      12.5      9.5       15.5
div678 clock to output (ps)                      35.4      47.4      27.3
cntfe highest input tested and counted (GHz)     3.125     2.375     3.875
===============================================  ========  ========  ========

div4 gives its first output edge on ring edge 1 to 4 for start codes 0 to 3,
and div678 on ck4 edge 1 to 8 for start codes 0 to 7 at modulus 8 (section 6
for moduli 6 and 7), with moduli of 6.0019,
7.0019 and 8.0019 over the first output period at tt (the first edge comes
about 1 ps early, section 2 of the design notes). div4 and cntfe are tested
at about 5 % above the ring's highest frequency of each corner and a quarter
of it, the highest that the band search can set. cntfe counted, cleared and
returned from its farthest stray state at every corner.

12 Frequency monitor bench
==========================

``benches/monitor.sp``, run by ``lickstart/benches/monitor.py`` (the
``monitor`` bench of signoff, and ``make monitor``), puts cntfe on transistors
under the frequency monitor logic (``doc/logic.rst`` section 7) in d_cosim.
The image ``build/cosim/monitor_cosim.vvp`` holds the three logic modules
under ``benches/cosim/monitor_cosim.sv``, with one input vector (``rst_n``,
``enable``, the self-test request ``test``, ``sel``, the reference and
``count[7:0]``) and one output vector (``done``, ``up``, ``down``, the
self-test's ``busy``, ``pass`` and ``fail``, ``total`` and ``error``).

* ``ck4`` comes from a pulse source with 15 ps edges behind 100 ohm, as in the
  cntfe bench. The reference has 25 ps edges behind 50 ohm with 50 fF on its
  net, as in the loop bench, and reaches the logic through an adc_bridge.
* Each ``count`` output carries one flip-flop D pin (0.559 fF) and 2 fF of
  route, the logic input of the loop bench.
* The logic runs at ratio 32 (``sel`` 2). Its outputs leave through
  dac_bridges and are read half a reference cycle after the 37th reference
  rise after reset, which ends the first 32-cycle window. A run whose window
  has not ended by then fails.

Three runs, two at a time, put ``ck4`` at 2.0 GHz and 2 % above and below
it. The largest step is 4.9 ps, 100 steps a cycle of ``ck4`` at 2.04 GHz,
under trap; 50 steps a cycle stopped with "Timestep too small" (design notes,
monitor 2). The driver prints ``error_pct``, the largest difference over the
three runs between the monitor's frequency (``total`` over 128 ns, as a
``ck4`` frequency) and the source's, in percent of the source's; ``up_flag``
and ``down_flag``, 1 when the +2 % run raised ``up`` alone and the -2 % run
``down`` alone; and ``nominal_flag``, 1 when the nominal run raised either.

The figures below come from the schematic, in ngspice with the ASAP7 models,
from ``signoff sim signoff/lickstart.toml monitor -j 2 --corner <corner>``
run on 2026-12-21 at each corner, one corner after another. One ``ck4`` edge
is 0.39 % of a window at ratio 32. Every figure meets its row
(``monitor_error``, ``monitor_step_up``, ``monitor_step_down`` and
``monitor_quiet``) at every corner.

==============================================  =============  =============  =============
figure                                          tt             ss             ff
==============================================  =============  =============  =============
largest frequency error (%)                     0.048          0.337          0.048
window total at 2.0 / 2.04 / 1.96 GHz (edges)   256, 261, 251  256, 262, 251  256, 261, 251
``up`` alone at +2 %                            1              1              1
``down`` alone at -2 %                          1              1              1
either flag at 2.0 GHz                          0              0              0
minutes of the bench                            2.8            3.4            2.9
==============================================  =============  =============  =============

A window at 2.0, 2.04 and 1.96 GHz holds 256, 261.12 and 250.88 edges, so
every total is the exact count rounded either way. Each run took 80 to 110 s
of ngspice analysis on one thread.

At tt a fourth run requests the monitor's self-test (``doc/logic.rst``
section 7.1) with ``ck4`` at 2.0 GHz and the same transistor cntfe. The
request covers the second reference rise after reset, the windows of 31
and 33 cycles follow the first count, and the outputs are read after the
101st rise, which ends the normal window that judges them. The errors of
the two test windows are taken inside the co-simulation and written to its
cycle trace (``monitor.trace`` in the run folder), from which the driver
reads them, because bridged out they stopped the run (design notes,
frequency monitor 3). The driver prints ``selftest_pass``, 1 when the test
ended with ``pass`` alone, and ``selftest_short`` and ``selftest_long``, the
two windows' errors in ``ck4`` edges. No row of the limits holds the
figure, and a ``[[goal]]`` of signoff bounds a figure of the whole run with
no corner of its own, so the bench itself exits with an error at tt when
``selftest_pass`` is 0, naming the status and both errors. The other
corners run the three runs alone.

The following table gives the self-test run from the schematic, in ngspice
with the ASAP7 models, in ``python3 -m lickstart.benches.monitor --corner tt
--out build/runs/monitor_tt`` on b8f3037 (2026-12-23). The three other runs
of that bench gave the figures of the table above at tt, unchanged, and so
did the bench at ff on the same commit, which runs no self-test. ss was not
run again. A run of
the self-test alone at half the step (2.45 ps) gave the same status and
errors, in 177 386 accepted steps and 4.8 minutes.

==============================================  =============
figure                                          tt
==============================================  =============
``busy``, ``pass``, ``fail`` at the read        0, 1, 0
``selftest_pass``                               1
error of the 31-cycle window (edges)            -8
error of the 33-cycle window (edges)            8
total of the judging window (edges)             256
wall time of the run (minutes)                  3.23
accepted steps                                  94 665
cost a transistor and step (us), 118 devices    17.3
==============================================  =============

A window of 31 or 33 cycles at 2.0 GHz holds 248 or 264 edges, so each
error is exact against the nominal 256. The whole bench at tt took 3.5
minutes of wall time and 6.6 minutes of processor time on two ngspice
processes, against 2.8 minutes for the three runs alone.

13 Loop bench
=============

``lickstart/loop.py`` (the ``loop`` bench of signoff, ``make lock`` at tt and
``make restart CORNER=<corner> RATIO=<ratio>``) judges the closed loop at one
corner in two runs, from one set of block fits. It runs in four steps.

1. The block fits of the loop model (``blockfit.fits``) are run afresh at the
   corner on three ngspice processes and written into the run folder as
   ``model_<corner>.json``. The ring's periods are scaled to the chain run
   (design notes, loop bench 6 and 13).
2. The logic runs in Icarus under cocotb around the model with those
   parameters (``lickstart/benches/loop_cases.py``). It makes its own cold
   start with the band search, the preset search, the trim calibration, the
   refinement and the relock, and once it has held the narrow gear on one
   coarse code for 64 reference cycles the bench reads its coarse code, unit
   count, trim and presets, as the registers give them.
3. Two runs go side by side. The settling run (``benches/loop_settle.sp``)
   has refbuf, retimer and bbpd on transistors, the ring and both dividers
   behavioural with the model's numbers at the logic's coarse code, and the
   filter's RTL in ``d_cosim``. It starts from standby 50 ps late (the trim
   that the model puts nearest 50 ps) with the integral one fine-search
   resolution below the lock code, and runs 180 reference cycles. The
   transistor run (``benches/loop.sp``) holds every analog block on
   transistors and all of ``lickstart_logic`` in ``d_cosim``
   (``benches/cosim/logic_cosim.sv``).
4. The model's own loop (``phasenoise.run`` with the filter's sequence of
   gears) repeats the transistor run's reference step from the same codes,
   integral and first phase error, and every figure is read from the files
   of both runs.

The transistor run is driven through the register bus by a register master
in the ``d_cosim`` image, from a script that the bench writes, and its
reference comes from a piecewise-linear source that the bench writes. The
following table gives its sequence. Reference edges are counted from the
first one at 0.5 ns.

==================  =========================================================
reference edge      event
==================  =========================================================
1 to 5              the coarse code, the unit count, the trim and the presets
                    are written to registers 10 to 13, then ``manual`` in
                    ``CONTROL``
6, 7                the sequencer leaves ``HOLD`` for ``WAKE`` and raises
                    ``run_ring`` and ``run_div``
8                   the retimer releases the ring and both dividers into the
                    wide gear with the gate open
10                  the reference moves by the one of 10 to 20 ps, earlier or
                    later, after which the model's own loop reaches the
                    narrow gear soonest with a correction of at least 8 ps
                    (the step)
after ``locked``    a standby request and its release are written, the
                    sequencer closes the gate, holds the ring two cycles
                    later, wakes and releases the ring again into the wide
                    gear
16 after restart    ``done`` rises and the run stops
==================  =========================================================

The transistor run's figures are the count of ring cycles between divided
edges (``count_error``), the code updates that oppose the decision two edges
earlier over every cycle of both running stretches (``wrong_signs``, with
the settling run's), the supply power over its last four cycles, the step
comparison and the restart. ``step_error_pct`` is the largest difference of
the two corrections (each error less its error at the step edge) over every
compared edge from the step to the hold, as a percentage of the model's
largest correction. ``restart_error_ps`` is the largest distance of the
phase error after the restart from its locked value, the mean of the four
compared edges before the hold, over compared edges 8 to 16. The largest
step is 2 ps under trap, the step of the chain that anchors the model
(design notes, loop bench 7), and the run prints the count of the
``d_cosim`` shim's time reversals (design notes, loop bench 8).

The band-move bench (``lickstart/band.py``, ``make band-move``, outside CI)
runs the same transistor deck through a tracking move of the coarse code
across the carry from 63 to 64, which toggles all seven bits. It runs at tt
and ratio 24 with the supply set so that the narrow gear's integral at
coarse 63 settles just past its upper margin of 56 units, and the sequencer
then moves the band on its own. The lock codes on either side of the carry
and the written band step come from the ring's own releases at fine 0, 32
and 64, scaled to the chain as the model is, because the model's bank misses
this carry by about 4 units (design notes, loop bench 16 and 17). The
register master writes a manual start at coarse 63 with that band step,
waits for the coarse code to reach 64 and for ``locked`` to rise again, and
raises ``done`` 16 reference edges later. The logic takes the same writes
around the model, its ring scaled to the releases' lock code at 63, once
with the written step and once with the model's own. The run records the
phase error before the move, the largest error until the narrow gear
returns, the cycles until it returns and the step that the sequencer
learns, in ``doc/runs/band_move_tt.txt``.

14 Noise sources
================

``lickstart/sources.py`` (``make sources CORNER=<corner>``) measures the noise
sources of the phase-domain loop model at one corner, on the schematic. It
takes the coarse code nearest 8.0 GHz at fine code 32, found as the loop bench
finds it, or the codes given by ``--coarse`` and ``--units``. ngspice has no
periodic noise analysis and its devices are silent in transient, so every
figure of this section is an estimate from simulated sensitivities and device
noise.

14.1 Ring
---------

``benches/ring_isf.sp`` runs four copies of the ring in one transient, each
loaded as in the ring bench (div4 and its two loads, ckgate, outbuf and
10 fF). One copy is never kicked. Each of the others takes 24 charge kicks of
0.5 fC (a trapezoid of 1 ps edges and a 1 ps top) on one of ``node1``,
``node2`` and ``node3``. The kicks are 3 1/24 periods apart, so that they step
once through the cycle and the amplitude has recovered before the next one.
Three runs of the deck side by side share the 24 kicks, 8 each, each
starting a third of a period later than the one before, so that together
they place every kick where one run of 24 would and the longest path of the
model bench is shortened. Each run repeats the ring's start, so three runs
simulate 11.2 ns where two simulated 10.5 ns. In the ring fault's model runs
of the signoff run of d847fdd, two runs of 12 kicks were the longest path
(248 s of analysis at ff), half of it the patched ring's start. At ss the
model bench's rows moved by at most 0.0006 ps of jitter from two runs to
three (runs of 2026-12-22, schematic, estimates).
The shift of a kick is the change in the difference between the ``node1``
rising edges of the kicked and the unkicked copy, averaged over the edges from
1.5 periods after the kick up to the next kick. The ISF *h*\ (τ) is that shift
per unit charge (s/C, positive for an advance), at the kick's place τ after
the kicked copy's own ``node1`` rising edge. The code lines are held stiff in
this deck so that the copies cannot pull each other through them. The largest
step is 1 ps under trap.

A shorter run of the same deck without kicks gives the period and the three
node voltages at 20 points over one period. Its period spaces the kicks of
``make sources``; the model bench spaces them by the period of the coarse
search's release at the same codes, so that the ISF runs start beside the
bias run instead of after it. The kicks' places are read from the kicked
copies' own edges either way, so the spacing only spreads them over the
cycle: at ss the model bench's rows moved by at most 0.0004 ps of jitter
and 0.001 MHz of bandwidth with the change, and its time-domain checks by
up to 0.05 ps (runs of 2026-12-22, schematic, estimates). At each point
``benches/ring_noise.sp`` holds the nodes at those voltages and runs
``.noise``, without KLU, on the current of each holding source, read through
a current-controlled voltage source of 1 V/A. Each node's short-circuit noise
from 1 kHz to 1 GHz is fitted to *S*\ (*f*) = *S*\ :sub:`white` + *K*/*f*
(within 1.3 % at every point), and the 1/f part of every device is kept. With
the ISF and the noise on one grid over the period *T*,

* *a* = *f*\ :sub:`0`\ ² *c*, with *c* = (1/*T*) Σ\ :sub:`n` ∫ *h*\ :sub:`n`\ ²
  *S*\ :sub:`white,n` / 2 dτ over the nodes *n*;
* *b* = *f*\ :sub:`0`\ ² Σ\ :sub:`n` Σ\ :sub:`d` ((1/*T*) ∫ *h*\ :sub:`n`
  √\ *K*\ :sub:`n,d` dτ)² / 2 over the nodes and the devices *d* on each;
* L(*f*) = *a*/*f*\ ² + *b*/*f*\ ³, one-sided.

Each device is taken as its own 1/f source, scaled by its bias over the
cycle. Summing a node's devices before the square root would let the pull-up
noise cancel the pull-down noise where *h* changes sign, and at ss that form
gave a *b* 550 times lower.

14.2 Reference buffer and detector
----------------------------------

``benches/refbuf_noise.sp`` loads the buffer with the detector and the
retimer, as the refbuf bench does. A short transient gives the output slew at
vdd/2 and the 10 to 90 % rise time *T*\ :sub:`r`. A DC sweep with the output
held at vdd/2 finds the input at which the hold carries no current, and
``.noise`` gives the output noise *S*\ :sub:`v` there, with the hold behind an
inductor that is open over the sweep. The timing noise of one edge is σ\ :sub:`v` over the
slew, with σ\ :sub:`v`\ ² = ∫ *S*\ :sub:`v` 4 sin²(π *f* *T*\ :sub:`r`) d\ *f*,
the mean square change of the output noise over one transition. The weight
removes the noise slower than an edge, which moves neighbouring edges alike,
and the buffer's own pole ends the spectrum well inside the sweep to 1 THz.

The detector is taken in two parts, both over the slew of the buffered ``d``
(``dsa``) where it crosses the reference level, the sampling instant.
``benches/bbpd_window.sp`` gives that slew, the 10 to 90 % rise time of
``dsa`` and the evaluation window *T*\ :sub:`e`, from ``clk`` at vdd/2 to the
first sense node at 0.75 vdd, where the latch's p pair takes over. Its clock
comes through refbuf and its ``d`` through the detector bench's driver and
route, with both source edges at the same time.

* Sampler: ``benches/bbpd_noise.sp`` holds ``clk`` high, ``sn`` and ``rn`` at
  vdd, as at the start of evaluation, and ``dsa`` at the level that balances
  the two sense currents. Its input-referred noise is averaged over the
  window, σ² = ∫ *S*\ :sub:`in` sinc²(*f* *T*\ :sub:`e`) d\ *f* from the
  reference frequency (250 MHz) to 1 THz. Slower noise moves the threshold of
  successive decisions alike.
* d buffer: ``benches/bbpd_buffer_noise.sp`` sets ``d`` at the level that
  balances the sampler, and the buffer's output noise at ``dsa`` is weighted
  as refbuf's is, over the rise time of ``dsa``.

14.3 Figures
------------

The figures below come from the schematic, in ngspice with the ASAP7 models,
from ``python3 -m lickstart.sources --corner <corner> --coarse <code>
--units 32`` run on 2026-12-21 on two ngspice processes side by side, at ss
with ``--checks``. The codes are those nearest 8.0 GHz at fine code 32. At ss
the code search of the same command without ``--coarse`` chose code 8 at
8.0474 GHz in a first run, which gave the same ring, refbuf and detector
figures, and at tt the code is that of section 11. The budgets are L(1 MHz)
at most -85 dBc/Hz and at most 0.3 ps rms for the detector.

The following table gives the figures, all of them estimates.

================================================  ==================  ==================
figure                                            ss                  tt
================================================  ==================  ==================
coarse code at fine 32                            8                   33
ring frequency (GHz)                              8.045               8.033
ISF peak, node1 / node2 / node3 (s/C)             1702 / 1702 / 1700  1125 / 1114 / 1121
white noise into a node, over the cycle (A²/Hz)   3.7e-23 to 6.0e-23  4.4e-23 to 6.8e-23
*a* (Hz)                                          5972                3073
*b* (Hz²)                                         1.545e9             1.366e9
L(1 MHz) (dBc/Hz)                                 -81.2               -83.5
flicker corner (kHz)                              259                 445
refbuf, one edge (fs rms)                         129                 80
detector, one decision (fs rms)                   194                 107
detector sampler / d buffer part (fs rms)         29 / 192            14 / 106
detector window *T*\ :sub:`e` (ps)                15.2                12.3
ISF step error, 1 ps against 0.5 ps (% of peak)   0.61
ISF linearity, 1 fC against 0.5 fC (% of peak)    1.83
minutes of the command                            9.4                 9.1
================================================  ==================  ==================

The ring misses its phase-noise budget by 3.8 dB at ss and by 1.5 dB at tt.
Its white part alone gives -82.2 dBc/Hz at 1 MHz at ss and -85.1 dBc/Hz at
tt. The detector meets its budget at both corners, and most of its noise is
that of the ``d`` buffer at its switching point. The ISF run, 4 copies of
291 devices over 9.8 ns, took 7.1 minutes at ss and 8.0 at tt on one process,
10,098 and 10,159 accepted time points at 35 and 40 µs a device and point.
Those runs were one ISF run of 24 kicks. With the kicks shared by two runs
side by side, the model bench at ff (``python3 -m lickstart.benches.model
--corner ff``, run alone on 2026-12-22) gave the ring's L(1 MHz) as
-85.69 dBc/Hz and the narrow gear's jitter as 1.2853 ps, against -85.69 and
1.2860 ps from one run in the signoff run of 21a88db, in 10.1 minutes.
