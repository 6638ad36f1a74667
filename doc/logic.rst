.. ---------------------------------------------------------------------------
.. logic.rst  control logic of lickstart
.. ---------------------------------------------------------------------------

=======================
lickstart control logic
=======================

1 Overview
==========

The logic is synthesisable SystemVerilog clocked by the buffered reference
(``clk_ref``, 250 MHz), except the holdover detector, which is clocked by the
divided clock. It closes the loop around the bang-bang detector, searches the
oscillator band, calibrates the release trim and sequences standby and restart.

The loop filter (``rtl/lickstart_filter.sv``) and the frequency monitor
(``rtl/lickstart_sync.sv``, ``rtl/lickstart_edges.sv`` and
``rtl/lickstart_monitor.sv``) are built in this release. The other modules are
described here with the rules that their design must follow, and each of them
stands in ``signoff/pending`` until it is built and tested.

2 Loop filter
=============

The filter is a proportional-integral path that runs in three phases after a
preset: acquisition, the wide gear and the narrow gear. The detector decision
made on reference edge *j* is sampled on the falling edge *j* and its
correction lands on rising edge *j* + 2. The loop model carries that latency.

2.1 Phases
----------

A preset loads the integral from ``integ_init`` and starts the acquisition.
While it lasts, an early decision switches on both proportional elements and
adds ``prop_acquire`` fine units to the rounded integral, and each decision
moves the integral by ``ki_acquire``. The step is about 5.25 units, and
half of it is the largest frequency error that it holds on its own, so the
phase is pulled in while the integral converges, and a preset several units
off the lock code does not wind the integral up into long swings. The
integral is preset half the acquisition's step below the lock code, where
the step toggling with a mean of one half holds the lock frequency, so a late
start gains the full step.

The acquisition ends on the decision that completes ``acquire_changes`` sign
changes, counted from the preset. That decision is applied with the wide
gear's gains, and the integral is raised by half the acquisition units
(32 per unit in 1/64 unit) so that the mean frequency does not move. The
window of decisions is cleared at the same time, so the gear shift counts
only the sign changes of the wide gear itself.

The wide gear switches both elements (1.25 units) and rounds the integral to
the nearest unit. It shifts to the narrow gear once the last 16 decisions hold
``gear_changes`` sign changes, and the integral is then bumped by the
difference of the two gears' mean element weights. The narrow gear switches
the quarter element, and a first-order sigma-delta puts the integral's
fraction on one fine unit at the reference rate.

A preset with ``narrow_force`` set, or with ``acquire_changes`` at zero, skips
the acquisition. A reset alone does not start it.

2.2 Registers
-------------

The following table gives the filter's register fields and the values that
the closed-loop runs use. Steps and presets are in 1/64 fine unit.

===================  ====  ==========================  ===========================================
field                bits  value                       meaning
===================  ====  ==========================  ===========================================
``integ_init``       13    fine search code less 168   integral preset
``ki_acquire``       6     12                          integral step while acquiring
``ki_wide``          6     2                           integral step in the wide gear
``ki_narrow``        6     1                           integral step in the narrow gear
``prop_acquire``     3     4                           fine units added by an early decision while
                                                       acquiring
``prop_wide``        2     3 (both elements)           elements of the acquisition and wide gear
``prop_narrow``      2     1 (quarter element)         element of the narrow gear
``acquire_changes``  5     6                           sign changes that end the acquisition
                                                       (0 for none)
``gear_changes``     5     2                           sign changes in 16 decisions that shift to
                                                       the narrow gear (0 for never)
``narrow_force``     1     0                           preset into the narrow gear
===================  ====  ==========================  ===========================================

The preset of 168 below the fine search's code is half of 4 units, one unit
and a quarter unit at their nominal weights. The loop bench presets from its
fitted lock code and element weights instead.

Each phase must keep half its proportional step at least four times its
integral step, both in fine units, or the loop is unstable at the two-edge
latency. The following table gives that ratio at the weakest ring of the
acquisition grid below (a fine unit of 0.020 % with elements of 0.9 and
0.15 units).

=============  ===========================  ==============  =====
phase          proportional step            integral step   ratio
=============  ===========================  ==============  =====
acquisition    1.05 + 4 units               12/64 unit      13.5
wide gear      1.05 units                   2/64 unit       16.8
narrow gear    0.15 units                   1/64 unit       4.8
=============  ===========================  ==============  =====

2.3 Acquisition budget
----------------------

The cold start allows 250 reference cycles from the phase-aligned restart to
the narrow gear. The fine search leaves the fine code up to one ck4 edge of
its 128-cycle count from the lock code, 1/1024 of the frequency, which is 3.3
to 4.9 fine units for units of 0.030 to 0.020 %. The gains were chosen with a phase-domain model of the loop
(``lickstart/acquisition.py``), which carries the filter's integer arithmetic
bit for bit and the two-edge latency. ``tests/test_acquisition.py`` compares
it edge for edge with the RTL in Icarus, on its own and closed around the
behavioural ring and dividers.

The model runs every combination of the values in the following table, 81 648
runs of 250 compared edges each (``make acquisition``).

===========================  ==============================================
quantity                     values
===========================  ==============================================
start phase error            ±40, ±47.5 and ±55 ps
preset error                 -5 to +5 fine units in steps of 0.5
detector offset              -2, 0 and +2 ps
fine unit                    0.020, 0.025 and 0.030 % of 8 GHz
unit element                 0.9, 1.0 and 1.1 fine units
quarter element              0.15, 0.25 and 0.35 fine units
change of the unit step      -4 and +4 % across the bank
lock code                    32.0, 32.25, 32.5 and 32.75 units
===========================  ==============================================

The following table gives the worst case over the grid, from the model.

=========================================================  ========  =========
figure                                                     worst     limit
=========================================================  ========  =========
compared edge of the narrow gear                           155       250
largest phase error                                        93.5 ps   100 ps
largest phase error over the last 16 of 250 edges          4.4 ps    10 ps
=========================================================  ========  =========

Every run is in the narrow gear and holds within 10 ps after 155 compared
edges, so the loop bench's settling run of 180 reference cycles keeps a margin
of 25. The largest phase error comes with a preset 5 units off at a 0.030 %
unit, beyond that unit's search resolution of 3.3 units. With detector offsets
of ±6 ps instead of ±2 ps and the preset within ±3.5 units the worst hold
error is 8.0 ps. The loop bench presets its settling run one search resolution
below its fitted lock code (less half the acquisition step), the side on which
the model settles a late start slowest.

The settling run of the loop bench at tt (refbuf, retimer and bbpd on
transistors, ring and dividers behavioural and fitted at tt, the filter RTL in
``d_cosim``) was run once with the integral preset 3 fine units below the
bench's own value (2015 against 2207, with the lock code at 37.07 units) and
its usual late start. The following table compares it with the model for the
same ring, preset and start error, with the detector threshold taken from the
run's own decisions (0.70 ps after the reference edge).

===================================================  =============  ========
figure                                               settling run   model
===================================================  =============  ========
start phase error                                    51.5 ps        51.5 ps
compared edge where the acquisition ends             67             67
compared edge of the narrow gear                     113            113
largest phase error over the last 16 of 180 cycles   1.13 ps        1.13 ps
code updates against their decision                  0
ngspice run time                                     23.9 min
===================================================  =============  ========

Over the 180 cycles the model gives every decision, unit count, element and
gear of the run, and its phase error stays within 0.04 ps of the run's.

3 Frequency monitor
===================

The monitor counts ``ck4`` edges over windows of 32 reference cycles through
``cntfe``, whose Johnson word ``count[7:0]`` steps once per ``ck4`` rise.

* ``lickstart_sync`` is a two-flop synchroniser with an asynchronous reset.
* ``lickstart_edges`` synchronises each bit of ``count`` alone in the
  reference domain. One bit changes per ``ck4`` edge, so a sample is the old
  word or the new one. It turns the word into its place among the 16 states
  and gives ``edges``, the difference of two samples modulo 16, which counts
  every edge while fewer than 16 fall in a reference cycle. ``valid`` rises
  after the fourth reference rise after reset: two for the synchroniser, one
  for the first sampled index and one for the first difference of two
  samples.
* ``lickstart_monitor`` runs windows back to back while ``enable`` and
  ``valid`` are high, after one rise that starts the count. At the end of
  each window it sets ``total`` (the edges of the window), ``error`` (``total``
  less 8 times the ratio: 24, 28 or 32 for ``sel`` 0, 1 and 2), ``up`` when
  eight times ``error`` reaches the ratio, ``down`` when it reaches minus the
  ratio, and ``done``. The threshold is 1/64 of the nominal count (1.56 %),
  between the reading error of one edge and a 2 % step. Each result holds
  until the next window ends.

The first result comes after the 37th reference rise after reset. The window's
total is the exact edge count of 32 reference periods rounded either way.

``tests/test_monitor.py`` runs the three modules in Icarus on Johnson words at
``ck4`` periods of the nominal ratio and 2 % above and below it, at ratios 24,
28 and 32, and checks the latency, ``total``, ``error`` and both flags over two
back-to-back windows. A further case starts the counter away from zero and
checks every ``edges`` marked valid. ``doc/blocks.rst`` section 12 gives the
monitor on the transistor ``cntfe``.

4 Modules still to be built
===========================

4.1 Start-up sequencer
----------------------

The cold start runs reset, hold, coarse search, fine search, preset search,
trim calibration, phase-aligned restart, wide gear and narrow gear.

* The divider preset is chosen by the logic before the trim search, by trial
  restarts at the least trim, each judged over four reference cycles. One fixed
  preset cannot serve every corner at 6 GHz, because the fixed release delay
  and the trim step both move with the corner.
* Trim refinement after the first narrow-gear lock restarts the ring, so the
  clock gate stays closed and ``locked`` stays low until the refinement and the
  relock that follows it are complete. ``ck_tx`` is continuous from the moment
  ``locked`` rises.

4.2 Band search
---------------

The coarse search is a successive approximation over the seven coarse bits.
Its first four trials count 16 reference cycles and its last three count 64.
The fine search makes two frequency-locked steps, over 64 and then 128 cycles.

* After the first fine measurement the coarse code moves by as many bands as
  the measured frequency error requires, not always by one. A one-edge error
  in a 16-cycle count can leave the coarse code a band off, and a single-band
  correction could then end a good cold start in ``alarm``.
* ``alarm`` is set, and the loop left open, only when no band brings the fine
  code more than 8 units from either end.

4.3 Tracking, lock and loss of lock
-----------------------------------

* While the loop tracks, a fine code within 8 units of either end moves the
  coarse code one band toward the centre and offsets the integral by that
  band's measured step in fine units. The fine range covers about 1.9 % of
  frequency, and a supply or temperature drift inside the specified ranges
  moves the ring by more than that, so a loop that never moves the coarse code
  after lock would saturate the fine bank and slip cycles.
* Loss of lock (a run of same-sign decisions longer than the loop can produce
  in lock) reruns the band search.

4.4 Holdover and registers
-----------------------------------

Holdover starts when ``clk_div`` counts four cycles with no reference edge;
the filter then freezes while the ring runs on. When the reference returns,
the dividers alone are held and released on a retimed edge, so the output is
never interrupted.
