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

Only the loop filter (``rtl/lickstart_filter.sv``) is built in this release.
The other modules are described here with the rules that their design must
follow, and each of them stands in ``signoff/pending`` until it is built and
tested.

2 Loop filter
=============

The filter is a proportional-integral path with two gears. The detector
decision made on reference edge *j* is sampled on the falling edge *j* and its
correction lands on rising edge *j* + 2. The loop model carries that latency.

The following table gives the register values that the closed-loop runs use.

============  ===========================  ==========================
gear          proportional element         integral step per decision
============  ===========================  ==========================
wide          both elements, 1.25 units    1/64 fine unit
narrow        quarter unit (``prop[0]``)   1/64 fine unit
============  ===========================  ==========================

An integral step of 1/16 unit in the wide gear winds up while a 50 ps phase
step is acquired and nearly doubles the time to lock, so both gears take
1/64 unit until the loop model sets the final values. The wide gear rounds
the integral to whole units, so a one-unit element alone has little pull of
its own, and the wide gear switches both elements. The gear shift needs two
sign changes in the last 16 decisions, because the wide gear's limit cycle
is long enough that 16 decisions rarely hold more.

In the narrow gear a first-order sigma-delta puts the integral's fraction on
one fine unit at the reference rate. The wide gear rounds the integral to the
nearest unit. The gear shifts once the last 16 decisions hold a set number of
sign changes, and the integral is then bumped by the difference of the two
elements' mean weights so that the mean frequency does not move.

3 Modules still to be built
===========================

3.1 Start-up sequencer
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

3.2 Band search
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

3.3 Tracking, lock and loss of lock
-----------------------------------

* While the loop tracks, a fine code within 8 units of either end moves the
  coarse code one band toward the centre and offsets the integral by that
  band's measured step in fine units. The fine range covers about 1.9 % of
  frequency, and a supply or temperature drift inside the specified ranges
  moves the ring by more than that, so a loop that never moves the coarse code
  after lock would saturate the fine bank and slip cycles.
* Loss of lock (a run of same-sign decisions longer than the loop can produce
  in lock) reruns the band search.

3.4 Holdover, monitor and registers
-----------------------------------

Holdover starts when ``clk_div`` counts four cycles with no reference edge;
the filter then freezes while the ring runs on. When the reference returns,
the dividers alone are held and released on a retimed edge, so the output is
never interrupted. The frequency monitor counts ``ck4`` edges over 32
reference cycles through ``cntfe``.
