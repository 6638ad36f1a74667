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

Every module is one file in ``rtl/`` under the top ``lickstart_logic``, and
Yosys reads them all with ``read_slang``. The following table lists them.

=======================  ==========================================================
module                   function
=======================  ==========================================================
``lickstart_logic``      top, ports as the architecture's port table
``lickstart_sequencer``  reset, search, preset and trim calibration, manual
                         start, restarts, tracking, standby and the holdover
                         return
``lickstart_search``     coarse successive approximation and fine steps on cntfe
``lickstart_filter``     proportional-integral filter with its gear shift
``lickstart_lock``       loss-of-lock detector
``lickstart_edges``      cntfe's Johnson word synchronised, ck4 edges per cycle
``lickstart_monitor``    ck4 frequency over windows of 32 reference cycles, and its
                         self-test
``lickstart_holdover``   missing-reference detector in the ``clk_div`` domain
``lickstart_registers``  register block
``lickstart_sync``       two-flop synchroniser
=======================  ==========================================================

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

3 Start-up sequencer
====================

3.1 Cold start
--------------

After reset the ring and dividers are held for 16 reference cycles with cntfe
cleared. They are then released, and the band search runs with the filter
held in preset, so the fine code is the search's own. The divider presets
and the trim are calibrated next by trial restarts, and a phase-aligned
restart closes the loop into the acquisition. When the filter first reaches
the narrow gear the trim is refined by a second set of trial restarts with
the codes held, and the loop restarts into the wide gear. ``locked`` and
``gate_en`` rise together when the narrow gear is reached again, and the gate
stays open from then on unless a new search closes it (section 5). Under a
standby request the cold start ends after the refinement and rests in
``STANDBY`` with the gate closed (section 6). The following table gives the
states and their length in reference cycles.

============  ================================================  ==========
state         action                                            cycles
============  ================================================  ==========
``HOLD``      ring and dividers held, cntfe cleared             16
``SEARCH``    band search (section 4)                           571 to 641
``PRESET``    divider presets by trial restarts at trim 0       4 a trial
``TRIM``      trim, five trial restarts                         20
``START``     restart into the acquisition                      2
``ACQUIRE``   acquisition and wide gear to the narrow gear      60 to 100
``REFINE``    trim, five trial restarts from lock               21
``RESUME``    restart into the wide gear                        2
``ACQUIRE``   wide gear to the narrow gear                      20 to 50
``LOCKED``    tracking, ``locked`` and ``gate_en`` high
============  ================================================  ==========

3.2 Trial restarts
------------------

A trial restart takes four reference cycles. The sequencer drops
``run_ring`` and ``run_div`` on the first edge, so the retimer holds the ring
and dividers on the second. It raises them on the second edge with the trial
presets and trim, so they are released on the third, and the first divided
edge meets the reference on the fourth. That decision is sampled on the
falling edge and judged on the first edge of the next trial.

The preset search starts from the latest first divided edge (``ratio`` ring
edges) and moves it one ring period earlier a trial until the decision is
early, at trim 0, with the presets of section 3.4. At most eight trials are
made before ``alarm``. The trim is
then found by successive approximation over its five bits, an early decision
keeping a bit. The result is the largest trim whose first edge is early, so
the start error lies within one trim step on the early side.

3.3 Manual start
----------------

A manual start restarts the loop from the codes of an earlier calibration,
without the band search, the preset search and both trim calibrations. The
codes, the band step among them, are read from registers 10 to 14 while the
loop is locked, and writing them back to the same addresses stores them for
the manual start (section 8).

The sequencer acts on ``manual`` in ``HOLD`` only, on the first cycle that
sees it without a standby request, and does not wait out the 16 cycles of
the cold start. With ``standby`` set as well it waits in ``HOLD``. On the
edge that starts it, it loads the coarse code, trim, divider presets and
band step from the registers, forgets the steps learned by earlier moves,
releases cntfe's clear and presets the integral to the middle of the written
unit count, less the difference of the two gears' mean element weights. The
written count is taken as a narrow-gear integral, and the preset keeps its
mean frequency in the wide gear, as on the return from standby. On the next
edge the sequencer raises ``run_ring`` and ``run_div``, opens the gate and
starts the filter in the wide gear. ``locked`` rises when the narrow gear is
reached, and no refinement follows. Tracking, standby, holdover and loss of
lock then work as after a cold start.

The sequencer is in ``HOLD`` after reset, a ``recalibrate`` pulse or a change
of ``sel``. With ``manual`` set each of them restarts the loop from the
written codes, and with it clear each runs the cold start. The first
tracking move after a manual start offsets the integral by the written band
step, which resets to 0, so the step read in lock must be written back with
the other codes.

3.4 Divider presets
-------------------

After its release div4 gives its first ``ck4`` edge on ring edge
``div4_start + 1``, and div678 its first ``div`` edge on ``ck4`` edge *m0*.
*m0* is ``div678_start + 1`` at modulus 8, but a held state with the
counter's top bit set skips the states that the modulus leaves out, so at
moduli 6 and 7 the starts 4 to 7 give their edge 8 - modulus ``ck4`` edges
sooner (``doc/blocks.rst`` section 6, measured at every modulus by the div678
bench). The sequencer's ``presets_for`` inverts that table for a first
divided edge on ring edge *n* (1 to ``ratio``): ``div4_start`` is
(*n* - 1) mod 4, and for the quarter *q* = (*n* - 1) div 4 ``div678_start`` is
*q* below 4 and *q* + 8 - modulus from 4 on. The following table gives the
div678 start for each quarter of ring edges.

=====  ====  ====  =====  =====  =====  =====  =====  =====
ratio  1-4   5-8   9-12   13-16  17-20  21-24  25-28  29-32
=====  ====  ====  =====  =====  =====  =====  =====  =====
24     0     1     2      3      6      7
28     0     1     2      3      5      6      7
32     0     1     2      3      4      5      6      7
=====  ====  ====  =====  =====  =====  =====  =====  =====

The starts left out (4 and 5 at ratio 24, 4 at ratio 28) repeat the edges of
starts 2 and 3, and 3. ``edges_for`` gives the ring edge of any preset code
in force, those of a manual start included, from the same table, and REALIGN
starts from it (section 6). The model's divider (``lickstart.model``,
``first_quarter`` and ``presets_for``) follows the same table, and
``tests/test_sequencer_presets.py`` compares both RTL functions in Icarus
with the model for all 84 edge counts and all 96 preset codes of the three
ratios.

3.5 States
----------

The following table gives every state of the sequencer (register 15 reads
its code, in the order of the table from 0).

===========  ==========================================================  ===============================
state        action                                                      left for
===========  ==========================================================  ===============================
``HOLD``     ring and dividers held, cntfe cleared; after reset,         ``SEARCH`` after 16 cycles,
             ``recalibrate`` or a change of ``sel``                      ``WAKE`` with ``manual`` once
                                                                         ``standby`` is clear
``SEARCH``   band search with the ring running, filter held in preset    ``PRESET``, ``ALARM``
``PRESET``   divider presets by trial restarts at trim 0 (3.2, 3.4)      ``TRIM``, ``ALARM``
``TRIM``     trim by five trial restarts                                 ``START``
``START``    restart into the acquisition                                ``ACQUIRE``
``ACQUIRE``  filter running: acquisition or wide gear to the narrow      ``REFINE`` the first time,
             gear                                                        ``LOCKED`` after, and the exits
                                                                         of section 5.3
``REFINE``   trim by five trial restarts from lock, codes held           ``RESUME``, ``STANDBY`` under a
                                                                         request
``RESUME``   restart into the wide gear                                  ``ACQUIRE``, ``STANDBY``
``LOCKED``   tracking, ``locked`` and ``gate_en`` high (section 5)       ``STANDBY``, ``REALIGN``,
                                                                         ``ACQUIRE``, ``SEARCH``
``STANDBY``  gate closed, filter preset for the wake, two cycles later   ``WAKE`` when the request
             ring and dividers held and ``clr`` raised, every code kept  clears, ``ALARM`` if ``alarm``
                                                                         is set
``WAKE``     restart from the preset that ``STANDBY`` or ``HOLD`` left,  ``ACQUIRE``, ``STANDBY``
             gate open; ``clr`` falls with the release
``REALIGN``  reference back after holdover: divider-only trial           ``ACQUIRE``, ``STANDBY``
             releases with the ring running and the gate open (6)
``ALARM``    loop open, gate closed, ``alarm`` high                      ``HOLD`` on ``recalibrate``,
                                                                         ``STANDBY``
===========  ==========================================================  ===============================

A ``recalibrate`` pulse or a new ``sel`` returns every state to ``HOLD``.
The following table gives what a standby request and a loss of the
reference do in each state (section 6).

==========================================  ==========================================  ======================================
state                                       standby request                             reference lost
==========================================  ==========================================  ======================================
``HOLD``                                    a manual start waits, a cold start runs     not watched, ring held
``SEARCH`` to ``START``, cold ``ACQUIRE``   run on with the gate closed                 not watched
``REFINE``                                  ``STANDBY`` at its end, or in a tracking    not watched
                                            margin after the band move, gate closed
``RESUME``, ``WAKE``                        ``STANDBY`` at once (not while a cold       not watched (``WAKE``: section 6)
                                            start settles its band move)
``LOCKED``, ``ACQUIRE`` after a restart     ``STANDBY`` at once                         ``holdover``, then ``REALIGN``
``REALIGN``                                 ``STANDBY`` at once, restart presets put    ``holdover`` again, trials start over
                                            back
``STANDBY``                                 stays                                       not seen once the dividers are held
``ALARM``                                   ``STANDBY``, wake back to ``ALARM``         not watched
==========================================  ==========================================  ======================================

The following table gives what a self-test request (section 7.1) does in
each state. A request waits with ``busy`` high, and the test runs whole from
the next ``LOCKED``.

==========================================  ==================================================================
state                                       self-test request
==========================================  ==================================================================
``HOLD``, a manual start waiting included   waits through the start
``SEARCH`` to ``RESUME``                    waits through the calibration
``LOCKED``                                  runs at once; the result 97 cycles after the request is taken
``ACQUIRE`` after a restart or band move    waits; a band move or a loss of lock in phase drops a test in
                                            progress, which runs again
``STANDBY``, ``WAKE``                       waits; a standby request drops a test in progress
``REALIGN``                                 waits; a missing reference drops a test in progress
``ALARM``                                   not taken, and a waiting request is dropped when ``alarm`` rises
==========================================  ==================================================================

A ``recalibrate`` pulse or a new ``sel`` drops a test in progress too, and
it runs again after the new start. A judging window that flags sends the
loop into a search as a loss of lock in frequency, and the test runs again
after it.

4 Band search
=============

The coarse code is found by successive approximation from the most
significant bit with the fine code at 32 units. Each trial waits four cycles
for the code and the synchroniser to settle, counts ck4 edges over 16
reference cycles for the four upper bits and 64 for the three lower bits, and
keeps the bit when the count exceeds ``window * ratio / 4``. The last trial
kept was counted at the result and the last trial dropped one code above it,
so the search holds a 64-cycle count at both codes. A code whose trial was a
16-cycle one is counted again over 64 cycles, which adds 70 cycles.

A count's error converts to fine units through ``fine_gain``, the fine units
of one ck4 edge in a 128-cycle count at ratio 32, in 1/16 unit. At ratios 28
and 24 it is scaled by 41/32 and 54/32, because an edge is a share 32/ratio
larger of the frequency and a fine unit a share about 32/ratio smaller of the
longer period (1.27 to 1.29 and 1.68 in the model fits at every corner).

The fine search then counts 128 cycles at whichever of the two codes lies
nearer the middle of the bank, with the fine code at that code's estimate,
and 128 cycles at the next code towards the side where the first result
lies, with the fine code offset by the step of the two 64-cycle counts. The
difference of the two results is the band step handed to the sequencer, and
the code whose result lies nearer 32 units is taken with that result as its
fine code, in a tracking margin (under 8 or over 56 units) too when the two
lie on either side of the margins. When the later result lies past the
margin on the far side, the search goes on one code at a time in that
direction, with the fine code offset by the measured step, for at most four
128-cycle counts in all and never past either end of the coarse bank. A
second count that shows no step, or a taken result outside the bank (0 to
64 units), sets ``alarm``, and the loop stays open with the gate closed.

Every count has an error of up to one ck4 edge, which is 3.3 to 7.5 fine
units in a 128-cycle count, so the step is measured between two 128-cycle
counts rather than two of 64 cycles, and the choice between two neighbouring
codes rests on both results. The search takes 571 reference cycles, or 641
when a code is counted again, and 132 more for each further code.

5 Tracking, loss of lock and the ways back into lock
====================================================

5.1 Tracking
------------

While locked in the narrow gear, an integral of 56 units or more moves the
coarse code one band up, and one below 8 units moves it one band down, once
the integral offset by the band's step lands 2 units clear of the new band's
other margin: at 10 units or more after a move up, under 54 after a move
down. In the bank's last unit (63 units or more, or under 1) the move is
taken anyway, for a step read too high. Where a step exceeds 48 units the two
margins overlap, and without this a lock code in both would move the band to
and fro for as long as the ring stayed there; the 2 units cover the spread of
a learned step. The integral is offset by the
band's step and the filter is preset into its
acquisition, and the sequencer goes back to ``ACQUIRE`` with ``locked`` low
and the gate open, so the loop settles again through the wide gear and
``locked`` rises when the narrow gear returns. The fine range covers about
1.9 % and a drift over the supply and temperature ranges moves the ring by 9
and 17 % at tt, so tracking without coarse moves would saturate the fine bank.

The binary slices of the coarse bank do not add up exactly, so a band's step
depends on how many bits its carry toggles (about 43, 40 and 37 fine units
for carries of one, two and three bits at tt, and 18 units at the 63 to 64
carry in the loop model). When the loop is back in the narrow gear after a
move, the change of the integral is taken as that carry's step, and the next
move across a carry of the same length uses it. A carry not yet crossed
takes the last step learned, and before any move the step that the search
measured. On the cycle that the narrow gear returns after a move, the step
just measured already serves a move back across the same carry, which then
needs a step over 62 units; the ring row's fine range of 1.2 steps keeps every
step under 54. A move whose acquisition meets the integral's clamp on the side
it came from may be swinging past a lock code near the bank's end, so it moves
back only after 16 cycles at the clamp. It then took too small a step: the
step of that carry is kept as the distance from the integral the move left to
that clamp, and the move back from the clamp returns to that integral. The acquisition after a move runs at twice ``ki_acquire``, because
the error of a step estimate lies outside the acquisition's proportional
step, whose window is only 2.6 units either side.

A move changes the running ring by a whole band less the estimate's offset
of the integral, and the phase takes that as a hit while the acquisition
pulls in. The drift cases give each move's hit apart from the ramp's own
lag (section 10.4): 31 to 66 ps within eight cycles of the move, from an
error of at most 1.5 ps just before it.

5.2 Loss of lock
----------------

``lickstart_lock`` declares a loss in phase on 96 successive decisions of one
sign. How it finds cycle slips depends on whether the monitor's windows run.

In ``LOCKED`` the monitor's normal windows run back to back, and the monitor
keeps the sum of their readings: the count of ck4 edges gained or lost since
the first window began, the phase of ck4 in whole edges, which a held loop
keeps within one edge. A sum four edges or more off is a phase moved by over
three ck4 periods (1.5 ns at ratio 32, 2 ns at 24), and the detector declares
a loss in frequency on it, as on a window that reads 1.5 % or more off the
nominal count. A ring stepped 0.55 to 1.5 % in lock is caught 62 to 126
cycles after the step (section 10.1, ``slip_steps``). The narrow gear's own
noise swings its phase by a few ps in runs of decisions as long as a slip's
(four in a row of 35 to 42 at ff in one record of ``noise_lock``), and no
such swing reaches the count. A ring
off by less than about 0.5 % gives the run of 96 first.

In every ``ACQUIRE`` but the cold start's first, where no window runs, four
successive runs of 32 or more also declare a loss in phase. A ring off by a
fraction *f* of its frequency slips through the detector's window in runs of
1/(2 *f*) decisions of either sign, which stay below 96 from 0.52 % up, and
four runs of 32, two beats, catch the slips up to 1.56 %. Beyond that an
``ACQUIRE`` has no test of its own (``signoff/pending``,
``logic_acquire_slip``). A pull-in from a large phase error gives two long
runs, the second its overshoot (54 and 39 decisions after the holdover case's
return), and the acquisition after a band move with a poor step estimate
rang in three (78, 62 and 37 at ff and ratio 24), each shorter than the last;
over the whole of each drift case, moves included, no two successive runs
both reached 23 (design notes, logic 18). A loss restarts both counts, and
the monitor's sum starts again with its windows, so a second loss takes runs
and windows of its own.

The run detector watches ``LOCKED`` and every ``ACQUIRE`` but the cold
start's first one, and the monitor's windows run in ``LOCKED`` only, because
cntfe's count is not kept continuous over a restart. Neither runs while
``holdover`` is high.

In the narrow gear a loss in phase falls back into the acquisition:
``locked`` drops, the gate stays open, the ring runs on, and the filter is
preset in its acquisition to the integral that keeps the lock's mean code
(the integral plus half the quarter element, less half the acquisition's
units and elements), and the sequencer reacquires in ``ACQUIRE``. The
acquisition slews its integral 12/64 unit a cycle, six times the wide gear,
and its 5.25 units of proportional step hold a frequency error of 2.6 units
on their own, which the wide gear's 1.25 units cannot (section 10.4). A
second loss before the narrow gear and ``locked`` return starts a new search
with the gate closed and the ring running. A loss in frequency starts the
search at once: 1.5 % is about 80 fine units, more than the fine bank holds,
and a count four edges off comes from a ring that the narrow gear did not
hold.

5.3 The exits of ACQUIRE
------------------------

Every restart into lock goes through ``ACQUIRE``. The following table gives
where it is entered from, the gate, and the phase in which the filter
starts.

=======================  ======  ======================================
entered from             gate    filter starts in
=======================  ======  ======================================
``START`` (cold start)   closed  acquisition, integral from the search
``RESUME``               closed  wide gear, mean code kept
``WAKE`` (standby)       open    the phase it stopped in if that was
                                 the acquisition, else the wide gear,
                                 mean code kept
``WAKE`` (manual start)  open    wide gear, integral from the written
                                 units
``REALIGN``              open    acquisition, mean code kept
``LOCKED``, band move    open    acquisition at twice ``ki_acquire``,
                                 integral offset by the band's step
``LOCKED``, fallback     open    acquisition, mean code kept
=======================  ======  ======================================

After ``START`` the narrow gear leads to ``REFINE``, and only the clamp exit
applies. After any other entry the exits are taken in the order of the
following table, on the first cycle that meets one.

=====================================  =================================================
condition                              exit
=====================================  =================================================
standby requested                      ``STANDBY``, gate closed
``holdover`` rises                     ``REALIGN``, as from ``LOCKED``
loss of lock (either kind)             new search, gate closed
narrow gear                            ``LOCKED``, ``locked`` and ``gate_en`` high; the
                                       band step is learned after a tracking move
integral at its clamp (0 or 64.0       band move one band towards the clamp's side, as
units) on two successive cycles        a tracking move, at most two before the narrow
                                       gear returns; with the coarse code at that end
                                       or after two moves, a new search
=====================================  =================================================

The clamp exit also serves the cold start's acquisition, where a band move
leads on to ``REFINE`` as usual, and where no move serves the sequencer sets
``alarm``, because its search has just run. A new search that finds no band
ends in the search's own ``alarm``. The band step of a move from the clamp is
not learned, because the clamp hides how far the integral would have gone.
In the wide gear the integral slews 2/64 unit a cycle, so after a wake the
run detector usually ends a restart that needs more than about 3 units
before the clamp is reached; the clamp exit serves a loop whose integral
rests near an end of the bank (section 10.4, ``acquire_clamp``).

6 Standby, restart and holdover
===============================

6.1 Standby and restart
-----------------------

A standby request closes the gate at once in every state, and ``locked``
never rises while it is set. From ``LOCKED``, from every ``ACQUIRE`` outside
the cold start, and from ``RESUME``, ``WAKE``, ``REALIGN`` and ``ALARM``
the sequencer enters ``STANDBY`` on the next edge. A cold start under a
request runs its search, presets and both trim calibrations with the gate
closed, as it always does, and enters ``STANDBY`` at the end of ``REFINE``
instead of restarting into the wide gear. An integral that ends
``REFINE`` in a tracking margin would move the band on the narrow gear's
first cycle after the wake, within the restart's compared edges, so such a
cold start resumes with the gate closed and ``locked`` low, takes the band
move, and enters ``STANDBY`` when the narrow gear returns. A manual start
waits in ``HOLD`` until the request clears. A request in ``REALIGN`` puts the restart's
presets back first.

In ``STANDBY`` the ring and dividers are held two cycles after the gate
closes, and every code, the trim and the presets are kept. cntfe is cleared
(``clr`` high) on the edge that holds them, because with ``clr`` low and
``ck4`` resting each stage would keep its state only dynamically over a
standby of any length. The hold waits while ``holdover`` is high, with the
dividers running, so that the detector can see the reference back and clear
the flag. On its first cycle ``STANDBY`` presets the filter to the integral
that the wake starts from. It keeps the mean code of the phase in which the
filter stopped, which is the integral plus half the weight that phase
toggles (the narrow gear's quarter element, the wide gear's two elements,
or those and the acquisition's four units), or ``REALIGN``'s kept mean. A
filter that was acquiring restarts in the acquisition, so that a band move
interrupted by standby keeps its pull-in, and any other restarts in the wide
gear.

When the request is cleared the sequencer raises ``run_ring`` and
``run_div`` and lowers ``clr`` on the same edge, the ring and dividers are
released on the next, retimed, reference edge, the gate opens with the
release, and the filter runs from its preset. cntfe counts from zero after
the release, before the monitor and the loss-of-lock detector read it again
in ``LOCKED``. ``locked`` rises again in the narrow gear. A request raised
again in ``WAKE`` returns to ``STANDBY`` before the gate opens.

A request in ``ALARM`` holds the ring and dividers with ``alarm`` kept high,
and the wake returns to ``ALARM`` with the ring still held, because the codes
of a failed search would open the gate on a wrong frequency. Only
``recalibrate`` leaves ``ALARM``, and with the request still set the cold
start then rests in ``STANDBY``.

6.2 Holdover and realignment
----------------------------

Holdover is detected in the ``clk_div`` domain. The reference domain toggles
a flag on every falling reference edge, half a cycle away from the divided
edge that samples it. Four divided cycles with no change of the synchronised
flag set ``holdover`` while the detector is armed. The codes stay as they are
because the reference domain has no clock. ``holdover`` is held for eight
divided cycles after the reference returns, so the reference domain sees it
on its second edge back. The filter is stopped on that edge, before any
decision against the unaligned dividers is applied, and the sequencer enters
``REALIGN``. ``gate_en`` stays high throughout, and the ring never stops. The
detector is armed in ``LOCKED``, in every ``ACQUIRE`` but the cold start's
first one, and in ``REALIGN``, so a reference lost during a band move, a
fallback, a wake or a realignment is held over too.

The presets in force were found for a restart, in which the ring's first
edge comes a trim delay and the ring's own start delay after the release.
With the ring running, a divider release sees its first ring edge within one
ring period, so the same presets would bring the first divided edge back 1 to
2.6 ring periods early (-257.8 ps at tt and ratio 32 around the model, design
notes, logic 21). The sequencer knows no time, so ``REALIGN`` finds the edge
count again by trial releases of the dividers alone, timed as the trial
restarts of section 3.2 (four cycles a trial: ``run_div`` low, high with the
trial presets, the release, and the decision of the first divided edge read
at the start of the next trial). The first trial is three ring edges after
the restart's count, which ``edges_for`` reads from the presets kept on
entry, so it holds after a manual start too, and each further trial is one
ring edge earlier, until a decision is early. The counts are taken round the
ratio: with the ring running, a first divided edge on ring edge *n* -
``ratio`` is followed by one on ring edge *n*, which meets the same reference
edge. The last trial's edge is thus early of the detector's threshold by
less than one ring period, and its dividers run on.

The trials start only once ``holdover`` has fallen, and the dividers run
free until then. A second gap during the trials sets ``holdover`` again, and
the trials start over from the kept presets once it falls, because a
decision taken across a gap is meaningless. Meanwhile the filter is held in
preset at the mean code kept on entry, so the ring keeps its frequency
within half a fine unit and its phase against the reference holds from
trial to trial. On the early decision (or after the eighth trial) the
restart's presets are put back for the next standby, the filter is preset in
its acquisition from the same mean (less half the acquisition's units and
elements), and on the next edge it runs, in ``ACQUIRE``. The acquisition is
used rather than the wide gear because the error left can be almost a whole
ring period, and the wide gear's pull-in from there runs long enough to trip
the loss-of-lock detector, which is live in this ``ACQUIRE`` (design notes,
logic 23). Around the model ``REALIGN`` lasted 23 to 28 reference cycles
(section 10.1).

The detector sees the reference only through ``clk_div``, so a loss while
the dividers are held is not seen. This happens in ``STANDBY`` after the
hold, in ``WAKE``'s release cycle, and in the one cycle of each ``REALIGN``
trial that holds the dividers. In ``STANDBY`` nothing runs until the wake,
whose release needs the reference. A loss in ``WAKE``'s release cycle leaves
the ring and dividers held with ``gate_en`` already high, so ``ck_tx`` stops
with no flag raised until the reference returns and releases them as in any
wake. A loss in a trial's hold cycle moves that trial's release to the first
edge back, which is retimed, so the trial's decision stays valid.

7 Frequency monitor
===================

The monitor sums the ck4 edges of 32 reference cycles in windows that follow
each other while the loop is locked. ``lickstart_edges`` synchronises each
bit of cntfe's Johnson word alone, because one bit changes per ck4 edge and a
sample is then the old word or the new one. It turns the word into its place
among the 16 states and gives ``edges``, the difference of two samples modulo
16, which counts every edge while fewer than 16 fall in a reference cycle.
``valid`` rises after the fourth reference edge after reset, and the first
window ends on the 37th.

The nominal count is ``8 * ratio`` (192, 224 and 256), and a window's total is
the exact edge count rounded either way, so its reading error is one edge,
0.52 % at ratio 24. A reading of ``ratio / 8`` edges or more above or below
the nominal count (1.56 % of it) sets ``up`` or ``down``, so a 2 % step is
flagged and the one-edge reading error never is. Because the windows follow
each other without a gap, the monitor also keeps the sum of their readings
since the first began, which stays within one edge while the phase of ck4
does, and sets ``slip`` when it is four edges or more off (section 5.2). The
sum starts again wherever the windows do: after reset, a disable, a cancel
and the self-test's windows. Each result holds until the next window ends.

``tests/test_monitor.py`` runs the three modules in Icarus on Johnson words at
ck4 periods of the nominal ratio and 2 % above and below it, at ratios 24, 28
and 32, and checks the latency, ``total``, ``error`` and both flags over two
windows, ``slip`` over six windows of a ck4 0.7 % fast at ratio 32 and 0.9 %
slow at 24, and a counter that starts away from zero. ``doc/blocks.rst`` section
12 gives the monitor on the transistor cntfe.

7.1 Self-test
-------------

The self-test checks the monitor's count and flags against known offsets
while the ring stays locked at its nominal frequency. It is requested by
writing 1 to ``selftest`` (address 0, bit 5). With the loop in ``LOCKED``
the monitor counts one window over 31 reference cycles and one over 33, and
compares each with the nominal count of 32 cycles. Each is off by 1/32 of
the nominal count (3.1 %, six to eight edges), twice the flag threshold of
1/64. The 31-cycle window must give ``down`` alone and the 33-cycle window
``up`` alone. The flags of these two windows stay inside the monitor, so
neither the status bits, the monitor reading nor the loss-of-lock detector
sees them, and the test moves no code of the loop.

The normal 32-cycle window after them judges the test. If it is quiet, the
test ends with ``pass`` or ``fail`` from the two test windows. If it flags,
the ring itself is off, the loss-of-lock detector acts on that window as on
any other, and the test runs again once the loop is back in ``LOCKED``, with
``busy`` still high. The following table gives the timing of a request
written on reference edge r in ``LOCKED``.

=================================================================  ==============
event                                                              reference edge
=================================================================  ==============
request written, ``selftest`` high                                 r
``busy`` high, ``pass`` and ``fail`` cleared                       r + 1
window in progress dropped, 31-cycle window starts                 r + 2
31-cycle window ends                                               r + 33
33-cycle window ends                                               r + 66
judging window ends: ``busy`` low, ``pass`` or ``fail`` high       r + 98
=================================================================  ==============

A normal window may still end on edge r + 1, and none ends after it until
the judging window. A request taken outside ``LOCKED`` waits with ``busy``
high, and the windows start on the edge after ``LOCKED`` begins, so the
result comes 97 cycles after that edge. ``pass`` and ``fail`` are both low after reset and
from each new request taken until its result. A request while ``busy`` is
high is not taken, and the test in progress keeps its timing.

While the monitor is disabled (any state but ``LOCKED``, or ``holdover``
high) a test in progress is dropped with no result and runs again whole
from the next ``LOCKED``, because a test broken by the loop says nothing
about the monitor. In ``ALARM`` no lock can come without a new start, so a
waiting request is dropped when ``alarm`` rises, and a request written
while it is high is not taken. ``busy``, ``pass`` and ``fail`` then all read
0, and ``alarm`` gives the reason. The registers run on the reference, so no
request can be written while it is missing. Section 3.5 gives the request in
every state.

Through the two test windows the status bits of the monitor (address 8, bits
4 to 6) and its reading (address 9) keep the last normal window's result,
and the judging window then sets them as any window does. No window ends
for 96 cycles after the request is taken, so the loss-of-lock detector gets
no frequency verdict over that time, while its phase runs stay live. A
frequency step of more than 1.56 % early in a test is caught by the judging
window up to 98 cycles after the step, against 64 cycles outside a test.
A test therefore takes 97 reference cycles (388 ns) in lock.

``tests/test_monitor.py`` runs the self-test in Icarus at ratios 24, 28 and
32 with ``ck4`` at its nominal frequency, and checks the result's edge, the
pass, and that no window ends and ``total`` holds through the test windows.
With ``ck4`` 2 % fast the judging window flags every time, and the test stays
busy with no result. A disable of 10 cycles within the 33-cycle window
restarts the test whole, and ``cancel`` (the top's ``alarm``) drops a
request. A deliberate test bug, ``tests/cases/monitor_up_stuck.patch``, holds
the over-frequency flag low in a copy of the monitor, and the self-test on it
must end with ``fail``. Section 10.6 gives the self-test cases of the logic
bench, and ``doc/blocks.rst`` section 12 the self-test on the transistor
cntfe.

8 Registers
===========

The registers are written on ``clk_ref`` when ``reg_write`` is high, and
``reg_rdata`` follows ``reg_addr`` combinationally. Addresses 10 to 14 read
the live codes. A write to them stores a code for the manual start (section
3.3), and their reset column gives the stored code's reset value. The
following table gives the map.

=======  ======================  ====  =======  ==========================================
address  field                   bits  reset    meaning
=======  ======================  ====  =======  ==========================================
0        ``sel``                 1:0   2        ratio 24, 28 or 32, and a change restarts
                                                from ``HOLD``
0        ``standby``             2     0        standby request
0        ``recalibrate``         3     0        write 1 to restart from ``HOLD`` (reads 0)
0        ``manual``              4     0        start from registers 10 to 14 instead of
                                                the calibration
0        ``selftest``            5     0        write 1 to request the monitor's
                                                self-test (reads 0, section 7.1)
1        ``ki_acquire``          5:0   12       integral step while acquiring, 1/64 unit
2        ``ki_wide``             5:0   2        integral step in the wide gear
3        ``ki_narrow``           5:0   1        integral step in the narrow gear
4        ``prop_acquire``        2:0   4        fine units of an early decision, acquiring
4        ``prop_wide``           4:3   3        elements of the acquisition and wide gear
4        ``prop_narrow``         6:5   1        element of the narrow gear
5        ``acquire_changes``     4:0   6        sign changes that end the acquisition
6        ``gear_changes``        4:0   2        sign changes in 16 decisions for the narrow
                                                gear (the gear-shift count)
7        ``fine_gain``           7:0   64       fine units of one ck4 edge in a 128-cycle
                                                count at ratio 32, in 1/16 unit
8        status                  6:0   read     locked, holdover (synchronised to
                                                ``clk_ref``), alarm, narrow, monitor up,
                                                monitor down, monitor result valid
9        monitor reading         7:0   read     last window's count less the nominal,
                                                signed, in ck4 edges
10       ``coarse``              6:0   64       coarse code
11       fine units              6:0   32       whole units of the integral
12       ``trim``                4:0   0        release trim
13       presets                 4:0   0        ``div678_start``, ``div4_start``
14       band step               7:0   0        band step in whole fine units, the
                                                search's or the last learned
15       state                   3:0   read     sequencer state
15       self-test busy          4     read     a self-test requested and not yet judged
15       self-test pass          5     read     the last self-test passed
15       self-test fail          6     read     the last self-test failed
=======  ======================  ====  =======  ==========================================

9 Clock-domain crossings
========================

Every crossing between the reference and divided domains goes through a
named synchroniser. The following table lists them.

==================================  =========================  ================  =================================
instance                            signal                     from, to          note
==================================  =========================  ================  =================================
``counter.count_sync``              ``count[7:0]``             ck4, clk_ref      Johnson word, one bit changes per
                                                                                 edge
``detector.toggle_sync``            reference toggle           clk_ref, clk_div  toggles on the falling edge
``detector.arm_sync``               holdover arm, registered   clk_ref, clk_div  level
                                    in ``clk_ref``
``detector.holdover_sync``          ``holdover``               clk_div, clk_ref  held eight divided cycles
==================================  =========================  ================  =================================

The sequencer's arm is a decode of its state, so it is registered in
``clk_ref`` (``detector.arm_ref``) before its synchroniser, and no glitch of
the decode can reach the divided domain. The holdover bit of the status
register is read from ``holdover_ref``, the synchroniser's output, so every
bit of ``reg_rdata`` comes from the reference domain. The detector's
``early`` is launched by the reference edge and is sampled on the falling
edge of ``clk_ref`` half a cycle later, which is a timed path and no
crossing. The ``holdover`` output is driven from the ``clk_div`` domain and
is asynchronous to every reader (section 11.1).

10 Verification
===============

10.1 Logic bench
----------------

The logic bench (``python3 -m lickstart.benches.logic``, bench ``logic``)
runs the RTL in Icarus under cocotb and closes its loops around the loop model
(``lickstart/model.py``) one reference cycle at a time. The model builds the
ring's period from the switched load of each coarse bit, the fine unit and
both elements, each measured alone on transistors at the corner, and lets
each slice's load grow with the period by an exponent fitted to eight carry
codes (design notes, logic 16). It also holds the ratios and divider presets,
the retimer's trim table, the ring's start delay and first period, both
dividers' delays and the detector as the sign of the phase error with its
offset. The RTL's own filter gives the two-edge latency. These block fits are read from
``tests/cases/model_<corner>.json``, which ``make model-parameters`` writes
from transistor block runs (schematic). The harness drives ``clk_ref``,
``clk_div``, ``early`` and ``count`` from the model, applies run, trim and
presets on the reference edge after the logic drove them, as the retimer
does, and checks each case for its expected outcome.

The RTL is built once, and the cases run in three Icarus processes side by
side (``--workers``), each in a folder of its own with its own results and
checks files, which the bench merges into one report. The cases are shared
by a fixed table of the reference cycles that each one runs, so the two
drift cases (126 400 and 187 600 cycles, together over nine tenths of the
bench) run alone, one a process, and the other cases share the third. A case found in no
results file or in two, a worker that ends with an error, and a results or
checks file that is missing or garbled fail the bench. A case that raised
counts as a failure. ``--case`` runs only the named cases, shared in the
same way.

The following table gives the wall time of two runs of 2d3fe43
(``nice -n 10 python3 -m lickstart.benches.logic --workers N``), made one
after the other on the 8 shared cores beside other jobs. Both printed the
same 114 checks and ``failures = 0``.

=======  =========  ============  =================
workers  wall time  ``drift_tt``  other 19 cases
=======  =========  ============  =================
3        6.7 min    401.5 s       11.4 s and 10.2 s
1        6.0 min    335.1 s       23.4 s
=======  =========  ============  =================

The wall time is that of ``drift_tt``, whose own time moved by 66 s with the
load of the machine between the two runs. The three processes therefore
saved at most the 23 s of the other cases. The drift case has since been
split into ``drift_supply_tt`` and ``drift_temperature_tt``, the supply ramp
and the temperature ramp, each after its own cold start at the nominal
conditions, so that the two run side by side. The whole bench on the cases
of 6654776 (RTL of eb434c2, run on 2026-12-22 beside one transistor run)
took 88 s of wall time and 179 s of processor time, with ``failures = 0``
and the same 20 listed misses; ``drift_temperature_tt`` alone had taken 81 s
in a run of the two drift cases just before.

The whole bench on the RTL and cases of d2c6cb2 (run on 2026-12-22 on a
machine loaded near 7 of its 8 cores by other runs) took 96 s of wall time and
190 s of processor time.

The following table gives every case and its outcome in the logic bench of
the signoff run of 623402a (``.ci/run`` on a clean clone, 2026-12-23), on
the block fits that ``make model-parameters`` wrote on 2026-12-21: 108 cases
with 708 checks, no failure and 16 listed misses. Since d2c6cb2 the
requests of section 10.5 run at tt, ss and ff, and the supply steps at ff
as well (section 10.4); every figure of the cases that ran in both is the
same. Every figure is a model figure. A case that fails stays in, and its failures are
counted in ``failures``. A check known to miss is listed under its key in
``signoff/pending`` and counted in ``listed_misses`` instead.
The rows of ``count_phase`` and of the band search's own cases come from
the whole-bench run of fc2d780 (2026-12-24), which gave 130 cases with 855
checks, ``failures = 0`` and 14 listed misses. The run of b2867a6 printed
the same report line for line, and its fault run ``failures = 153`` as well.
The rows of ``noise_lock_C_N`` and ``slip_steps_C_N`` come from a
whole-bench run on 2026-12-24 of the RTL of 6d796ea with these cases at
every ratio (149 cases with 954 checks, ``failures = 0`` and 14 listed
misses, 5.3 minutes on three workers); every other row's checks passed
there as before. The run of 6d796ea itself, with the two cases at ratio 32
alone, gave 137 cases and 888 checks.

With the sequencer whose tracking moves land clear of the other margin
(section 5.1) and the ``wide_step`` cases, the whole bench in the signoff
run of ``.ci/run`` on a clean clone of 645bcfa (2026-12-25) gave 152 cases
with 1000 checks,
``failures = 0`` and 15 listed misses: those of the table below and one cold
start of ``wide_step_cold_ss_cold`` (``logic_search_bank_end``). Every other
row's checks passed there; the figures of the table are those of the runs
named above.

========================  =========================================================  ========
case                      expected outcome                                           result
========================  =========================================================  ========
``reset``                 every output bit known in reset and after it               pass
``cold_C_N``              lock within 1000 cycles at ratio N = 24, 28, 32 and        pass
                          corner C = tt, ss, ff, gate closed until then and open
                          after, phase within 20 ps in lock
``no_band``               a ring twice too fast ends in ``alarm``, gate closed,      pass
                          codes static
``count_phase``           eight searches at ff and ratio 24 with the ring moved in   pass
                          steps of 0.25 %, every one locked, at least one ending
                          on another code than the coarse trials' (7 of 8 at
                          fc2d780)
``search_scale_tt_28``    21 cold starts at tt and ratio 28 with the ring 0.60 to    pass
                          0.80 % fast in steps of 0.01 %, across the edge between
                          coarse 48 and 49, every one locked (5 in ``alarm`` on
                          the search of 2ca3d8a)
``search_jump``           the ring 2 % faster or slower from the end of the coarse   pass
                          trials at ratio 32 at every corner, every one locked,
                          and the fine search walked past its second code (5 of 6
                          at fc2d780)
``preset_ss_24``,         first edge after the aligned start within the largest      pass
``preset_ff_24``          trim step and 2 ps (-13.8 ps against a step of 13.1 ps
                          at ss, -6.2 ps against 5.5 ps at ff)
``drift_supply_tt``       supply 0.7 to 0.735 to 0.665 to 0.7 V at half the narrow   pass
                          gear's integral slew (31 235 cycles a ramp of 0.035 V):
                          locked throughout but from each band move until the
                          narrow gear returns, each move locked again within 200
                          cycles (152), gate open and no search, phase within
                          100 ps (62.4 ps), coarse code following (29 to 38);
                          each move's hit as figures (section 10.4)
``drift_temperature_tt``  the same over 25 to 125 to -40 C (70 196 cycles a ramp     pass
                          of 100 C), from a cold start of its own: relock within
                          154 cycles, phase within 69.5 ps, coarse 23 to 40
``wide_step_cold_T``      around the ss fit with coarse 36 to 37 a step of 49.0      pass
                          (T = ``ss``) or 56.5 units (``ss_cold``), cold starts at
                          ratio 24 over the ring scales that put the lock code in
                          both bands' margins, three steps of 0.0001 past each
                          end: every one locked within 1400 cycles (run of
                          2026-12-25) but one of 28 at 56.5 units, whose search
                          read a step of 66 units and took coarse 37 at 0 units
                          (``logic_search_bank_end``)
``wide_step_drift_T``     the same models in lock, the ring drifting from 40 units   pass
                          at 36 to 24 at 37 over 10 000 cycles and back: one move
                          each way, each locked again within 200 cycles, no
                          search, gate open
``holdover``              40 missing reference cycles at tt and ratio 32: holdover   pass
                          set, codes frozen, dividers realigned with the ring
                          running, gate enable continuous, first divided edge
                          after the return within one ring period of the
                          detector's threshold (-11.1 ps), restart presets put
                          back, relock and phase within 20 ps
``holdover_C_N``          the same at the other eight ratios and corners             pass
``holdover_manual``       the same after a manual start from the codes of a cold     pass
                          start at tt and ratio 32 (-11.4 ps)
``standby``               at tt and ratio 32: gate closed and ring held with every   pass
                          code kept, ``clr`` high from the hold to the release and
                          low after, phase within 30 ps from compared edge 8 to 40
                          after the release (4.8 ps), locked again on the same
                          coarse code
``restart_C_N``           the same at every ratio and corner                         pass
``noise_lock_C_N``        20 cold starts at ratio N and corner C, each held 2000     pass
                          cycles after lock with every reference cycle's ring
                          period scaled by 1 + s N(0, 1), s the ring's white
                          jitter over a cycle from the ISF estimate of
                          ``doc/runs/ring_noise_check_C.txt`` (436, 606 and
                          322 fs at tt, ss, ff; numpy seeds 1 to 20): no exit
                          from ``LOCKED`` (before 6d796ea, at ratio 32, one
                          exit at ff, two at tt, one at ss); largest phase
                          error in a record 1.6 to 3.4 ps rms (1.9, 2.9 and
                          1.6 at ratio 32)
``slip_steps_C_N``        ring steps of +0.55, -1 and +1.5 % in lock at ratio N      pass
                          and corner C: ``locked`` low within 160 cycles (62 to
                          126) and locked again (before 6d796ea, at ratio 32,
                          186 cycles at -1 %, and at ff +0.55 % not caught
                          within 200)
``loss_of_lock``          a 0.3 % ring step: the first loss falls back into the      pass
                          acquisition with the gate open and no search, and the
                          second, 96 cycles later and before lock returned,
                          starts a search, then lock; a further 3 % step, which
                          the monitor flags: a search at once, lock on a new band
``acquire_clamp``         with ``acquire_clamp_end``, section 10.4                   pass
``supply_C_S``,           section 10.4                                               listed
``standby_shift_C``,                                                                 misses
``holdover_shift_C``
``manual``                codes and band step read back in lock after a cold start   pass
                          at tt and ratio 32 and written after a reset with
                          ``manual`` set:
                          no calibration state, ring released with the written
                          codes on the cycle after ``HOLD`` sees ``manual``, gate
                          open from then on, narrow gear and ``locked`` within 100
                          cycles of the release (25 and 26), phase within 30 ps
                          from the eighth compared edge (4.8 ps), and the same
                          after a ``recalibrate`` pulse with ``manual`` still set
                          (``manual_restart``, same figures)
``monitor``               no flag at nominal, ``up`` at +2 %, ``down`` at -2 %       pass
``selftest_*``            the monitor's self-test in lock at every ratio and         pass
                          corner and requested in every other state, section 10.6
``standby_*``,            requests in every state, section 10.5                      pass
``holdover_gap_C_N``,
``holdover_moving_C``,
``manual_band_step_C``,
``recalibrate_moving_C``
========================  =========================================================  ========

The following table gives, for each ratio and corner, the restart's largest
phase error over compared edges 8 to 40 after the release (``restart_C_N``),
the first error after the reference's return (``holdover_C_N``, ``holdover``
at tt and ratio 32) and the reference cycles from the start of ``REALIGN`` to
``locked``, from the same run.

=====  ======  ==================  ===================  ==============
ratio  corner  restart error (ps)  first error after    REALIGN to
                                   holdover (ps)        locked (cycles)
=====  ======  ==================  ===================  ==============
24     tt      4.0                 -4.2                 92
24     ss      8.2                 -38.4                109
24     ff      2.9                 -4.5                 97
28     tt      2.9                 -16.7                104
28     ss      4.2                 -119.5               136
28     ff      2.5                 -19.5                95
32     tt      4.8                 -11.1                99
32     ss      2.9                 -126.2               156
32     ff      4.6                 -100.1               147
=====  ======  ==================  ===================  ==============

The ring periods are 166.7, 142.9 and 125.0 ps at ratios 24, 28 and 32. The
first error after the return lies within one ring period before the
detector's threshold wherever the reference falls in it, so at ss and ratio
32 it reached -126.2 ps against a threshold of -1.5 ps, and the acquisition
pulls the largest errors in within 156 cycles. ``REALIGN`` lasted 23 to 28
cycles, its wait for ``holdover`` to fall included.

The cold-start times from reset release to ``locked`` are given in the
following table, in microseconds (the first narrow gear comes 0.16 to 0.22 us
earlier). A search that moves its band after the first fine count takes
about 70 reference cycles more (ss at ratios 24 and 32, ff at ratio 28).

=====  =====  =====  =====
ratio  tt     ss     ff
=====  =====  =====  =====
24     3.00   3.41   3.04
28     3.01   2.93   3.21
32     3.04   3.28   3.72
=====  =====  =====  =====

At ff and ratio 32 the search leaves the integral in a tracking margin, so
the band moves on reaching the narrow gear, before ``locked`` rises.

10.2 Reset test
---------------

The first case of the bench leaves every register at X, asserts ``rst_n``
and counts the output bits of ``lickstart_logic`` that are X or Z in reset
and after eight clock cycles. The bench prints that count as
``unknown_outputs``. It was 96 before reset and 0 in and after it.

10.3 Fault
----------

``tests/faults/logic_band_sign.patch`` sends the band search to the next
code against its measured error. The second fine count then shows no step,
so nearly every cold start ends in ``alarm``: applied to a copy of
fc2d780, the whole bench printed ``failures = 153``, and 159 in the signoff
run of ed63338, whose noise and slip cases at ratio 32 begin with cold
starts too. The signoff run plants
it and reruns the bench, which then fails.

10.4 Disturbances and the ways back into lock
---------------------------------------------

The cases of review rows R15, R16, R20 and R26 are given from the
whole-bench run of d2c6cb2, not a signoff run, and the supply steps at ff
from the signoff run of 623402a (section 10.1), which gave the same figures
for every case of the earlier run, around the model on the committed block
fits (``tests/cases/model_<corner>.json``). The table of supply steps and
shifts below is that of the whole-bench run of 6d796ea (``python3 -m
lickstart.benches.logic --workers 3``, 2026-12-24), whose loss-of-lock
detector reads slips in lock from the monitor's windows (section 5.2); of
its cases only the 5 mV steps changed from the run of fc2d780 before it.
The figures are model figures.

Each case locks by a cold start at ratio 32, waits 100 cycles and then meets
its disturbance: a supply step in lock, applied to the model's ring through
the corner's block fit of its supply pushing (``supply_per_v``, 0.131 % a
millivolt at tt, 0.141 % at ss and 0.108 % at ff), or the ring made 0.5 % faster in the
middle of 40 cycles of standby or of missing reference. Its outcome is one of
held (``locked`` stayed high and the phase within 100 ps), recovered without
a cold start (``locked`` dropped, the gate stayed open and no ``SEARCH``
ran), recovered through a search, or not recovered. Each case checks that
it recovered without a cold start, and that ``locked`` rose again for good
within 500 reference cycles (2 us) of the disturbance, or of the wake or the
reference's return, against the 760 that a cold start takes. Those that miss
are listed misses under the keys of the table.

=====================  =====================  =================================  =============  =============  ==========================
case                   disturbance            outcome                            largest        locked again   pending key
                                                                                 error (ps)     after
                                                                                                (cycles)
=====================  =====================  =================================  =============  =============  ==========================
``supply_tt_0p2mv``    +0.2 mV, tt            recovered without a cold start     29.2           165
``supply_tt_0p5mv``    +0.5 mV, tt            recovered without a cold start     187            245
``supply_tt_1mv``      +1 mV, tt              recovered without a cold start     456            371            ``logic_supply_step``
``supply_tt_5mv``      +5 mV, tt              recovered through a search         1997           824            ``logic_supply_step``
``supply_ss_0p2mv``    +0.2 mV, ss            recovered without a cold start     24.1           171
``supply_ss_0p5mv``    +0.5 mV, ss            recovered without a cold start     181            218
``supply_ss_1mv``      +1 mV, ss              recovered without a cold start     462            336
``supply_ss_5mv``      +5 mV, ss              recovered through a search         2000           880            ``logic_supply_step``
``supply_ff_0p2mv``    +0.2 mV, ff            recovered without a cold start     25.6           163
``supply_ff_0p5mv``    +0.5 mV, ff            recovered without a cold start     154            246
``supply_ff_1mv``      +1 mV, ff              recovered without a cold start     381            351
``supply_ff_5mv``      +5 mV, ff              recovered through a search         1996           852            ``logic_supply_step``
``standby_shift_tt``   0.5 % in standby, tt   recovered through a search         1993           848            ``logic_ring_shift``
``standby_shift_ss``   0.5 % in standby, ss   recovered through a search         1997           891            ``logic_ring_shift``
``holdover_shift_tt``  0.5 % in holdover, tt  recovered through a search         1991           867            ``logic_ring_shift``
``holdover_shift_ss``  0.5 % in holdover, ss  recovered through a search         1997           914            ``logic_ring_shift``
=====================  =====================  =================================  =============  =============  ==========================

An error near 2000 ps is a slip, half the divided period. No case held: even
0.2 mV gives the narrow gear a run of 96 decisions. The fallback into the
acquisition then recovers 0.2, 0.5 and 1 mV at every corner without a
search, with the gate open throughout. Up to 2ca3d8a, 1 mV at tt (7 fine
units) searched: the first loss came 99 cycles after the step, and the
acquisition declared the second loss 181 cycles later. Whether it does
depends on where the step falls in the narrow gear's limit cycle (design
notes, logic 27), so the case stays listed. A 5 mV step (0.54 to 0.70 %)
slips cycles, and the windows' running count declares a loss in frequency 94
to 126 cycles after the step, which searches at once (section 5.2); before
6d796ea the four runs of 32 caught it after 253 to 320 cycles, and the
acquisition then declared a second loss.
A shift of 0.5 % (20 fine units at tt) over a restart is more than the wide
gear after a wake or the acquisition after the reference's return slews
before 96 decisions of one sign, and a loss there searches at once.

The clamp exit is shown by two directed cases at tt. ``acquire_clamp``
restarts the loop from its own codes and band step, written back for a
manual start with ``recalibrate``, with the units written at 62 and the ring
made 0.53 % faster, so that its coarse code needs 66 units. The wide gear
ran the integral into its clamp 53 cycles after the release, the band moved
from 33 to 34, and the loop locked 239 cycles after the release with the
gate open throughout and no search, holding within 1.5 ps. ``acquire_clamp_end``
does the same at coarse code 127: no move serves, the new search starts 71
cycles after the release, ends at code 127 with 56 units against the 66 the
ring needs (design notes, logic 20), and the cold start's acquisition then
reaches the clamp and sets ``alarm`` 744 cycles after the release, with the
gate closed.

``drift_supply_tt`` and ``drift_temperature_tt`` record each band move: the
cycle, the codes, the phase error on the last compared edge before it, the
largest within the eight cycles after it, their difference in magnitude as
the move's hit, the largest error until ``locked`` rose again and the cycles
until then. The following table sums their 18 and 27 moves in the
whole-bench run of section 10.1 (d2c6cb2).

===========  =====  ==============  =========  ==============  ==============
moves        count  error before    hit (ps)   largest until   locked again
                    (ps)                       lock (ps)       after (cycles)
===========  =====  ==============  =========  ==============  ==============
supply up    9      -1.5 to -0.1    34 to 42   43.1            96 to 150
supply down  9      -0.5 to +0.7    35 to 59   62.4            104 to 152
temp. up     17     -1.4 to +0.0    31 to 44   43.9            82 to 131
temp. down   10     -0.4 to +0.6    35 to 66   69.5            111 to 154
===========  =====  ==============  =========  ==============  ==============

The ramp's own lag before a move is at most 1.5 ps, so the 62.4 and 69.5 ps
that the cases' phase checks report are a move's hit, not the ramp.
``locked`` was low for 2133 and 3171 of the cases' cycles. No transistor run
switches a carry on a running ring yet.

10.5 Requests in every state
----------------------------

The cases of review rows R24 and R25 and of the band step register are
given from the logic bench of the signoff run of 623402a (section 10.1),
around the model at tt, ss and ff, each case at each corner under the name
it has with the corner (``standby_manual_ss``, ``standby_search_ff_24``).
Every ``standby_*`` case checks that ``gate_en`` and ``locked`` stay low
from the cycle after the request is written until the cycle that clears it,
and that the wake meets the restart row (30 ps from the eighth compared
edge through the 40th) and locks again. The following table gives the
request, the outcome and the restart's largest error at each corner.

========================  ==============================================  ==============================================  ==================
case                      request                                         outcome                                         restart (ps),
                                                                                                                          tt / ss / ff
========================  ==============================================  ==============================================  ==================
``standby_manual``        ``manual`` and ``standby`` written together     waits in ``HOLD`` with the ring held, manual    4.8 / 3.7 / 4.6
                          after reset, cleared 40 cycles later            start when the request clears
``standby_search_24``     standby 50 cycles into the cold start's         search, presets and both trims with the gate    3.5 / 7.3 / 3.1
                          ``SEARCH`` at ratio 24                          closed, then rest in ``STANDBY``
``standby_search_28``     the same at ratio 28                            the same                                        2.9 / 4.2 / 2.5
``standby_search_32``     the same at ratio 32                            the same; at ff the refinement ended in a       4.8 / 6.8 / 4.6
                                                                          tracking margin, and the band move ran with
                                                                          the gate closed before the rest
``standby_sel``           ``sel`` written to ratio 24 in ``STANDBY``      cold start at ratio 24 with the gate closed,    3.3 / 7.3 / 3.1
                          with the request held                           then rest in ``STANDBY``
``standby_wake``          request written again on ``WAKE``'s release     back to ``STANDBY`` before the gate opens       4.8 / 2.9 / 4.6
                          cycle
``standby_moving``        six cycles into a tracking move's               ``STANDBY`` at once, wake into the              10.5 / 13.7 / 17.5
                          acquisition                                     acquisition and lock
``standby_realign_24``    six cycles into ``REALIGN`` after 40 missing    ``STANDBY`` at once, restart presets put back,  3.2 / 8.2 / 3.1
                          reference cycles, ratio 24                      ring held once ``holdover`` fell
``standby_realign_28``    the same at ratio 28                            the same                                        2.9 / 4.2 / 2.5
``standby_realign_32``    the same at ratio 32                            the same                                        4.8 / 4.3 / 4.6
``standby_alarm``         in ``ALARM`` (the ring 25 % above the target    ``STANDBY`` with ``alarm`` high and the wake    4.8 / 6.8 / 4.6
                          at its slowest code), cleared, raised again,    back to ``ALARM``, then a cold start with the
                          then ``recalibrate`` with the ring mended       gate closed into ``STANDBY``
========================  ==============================================  ==============================================  ==================

Many restart figures repeat because the cold starts at a corner and ratio
reach the same codes, and a restart from the same codes meets the same
edges.

The first run of these cases at ss and ff (on the tree of 046c874 with the
cases extended, not kept) found three faults. At ff and ratio 32 the
refinement of ``standby_search`` and of ``standby_alarm``'s recalibration
ended with the integral at 57 units, in the upper tracking margin, and the
band move then came on the narrow gear's first cycle after the wake, inside
the restart's compared edges: 43.9 ps. The sequencer now resumes such a
cold start with the gate closed and ``locked`` low, takes the move, and
rests when the narrow gear returns (section 6.1), which gave 4.6 ps, the
figure of ``restart_ff_32``. ``standby_alarm`` made its ring twice too
fast, which at ss (2.99 to 9.06 GHz) still reaches 8.0 GHz, so no alarm
was set; its ring is now 25 % above the target at its slowest code at each
corner. ``manual_band_step`` at ff compared the band step read in lock with
the search's measurement (32 units), while a tracking move during the
case's settling had replaced it by its learned 37; the case now compares
with the step the sequencer holds (design notes, logic 29).

The following table gives the cases of a missing reference during
``REALIGN`` and during a band move. Each checks the gate enable continuous
and no search, the first divided edge after the last return within one ring
period of the detector's threshold, and lock.

===================  =========================================  =========================================  =====================  ==================
case                 gap                                        outcome                                    first error (ps),      locked after
                                                                                                           tt / ss / ff           (cycles)
===================  =========================================  =========================================  =====================  ==================
``holdover_gap_24``  40 cycles, then 20 cycles from 15 cycles   ``holdover`` high through the second gap,  -12.9 / -37.9 / -6.1   104 / 115 / 102
                     after the return, ratio 24                 trials again from the kept presets
``holdover_gap_28``  the same at ratio 28                       the same                                   -27.6 / -115.1 /       117 / 132 / 94
                                                                                                           -11.9
``holdover_gap_32``  the same at ratio 32                       the same                                   -26.8 / -9.4 / -90.9   99 / 101 / 146
``holdover_moving``  40 cycles from a tracking move's           ``REALIGN`` from the acquisition's mean    -28.2 / -23.6 /        not counted
                     acquisition, ratio 32                      code, no search, locked again              -124.4
===================  =========================================  =========================================  =====================  ==================

At ss and ratio 28 and at ff and ratio 32 the first edge after the return
lies most of a ring period (142.9 and 125 ps) before the threshold, within
the case's bound, as in ``holdover_ss_28`` and ``holdover_ff_32`` of
section 10.1 (-119.5 and -100.1 ps): the trials step a whole ring edge at a time
(section 6.2). ``holdover_moving_ff`` came back 124.4 ps early against its
ring period of 125 ps, the closest of all to that bound.

The cycles to lock count from the second return in ``holdover_gap_N``. Each second gap starts on a cycle in
which the dividers run, because a gap that starts while a trial holds them
stops ``clk_div`` and is not seen (section 6.2).

``manual_band_step`` reads the codes and the band step (40, 48 and 37 units
at tt, ss and ff) in lock after a cold start, writes them back after a reset
with ``manual`` set, and ramps the ring faster until a tracking move. The
manual start loaded the written step, and the move offset the integral by
exactly that step at each corner.
``recalibrate_moving`` pulses ``recalibrate`` with ``manual`` set six cycles
into a tracking move's acquisition, with the codes of that moment written
and the units the ring needs at the new band. It passed at every corner. At
tt the restart's first narrow gear, at 16.7 units against 56.0 before the move, learned no step and kept
the written one. A trial build without the clearing of the move by
``recalibrate`` learned a step of 39 units there and failed the case. A cold
start would not show it, because its own first narrow gear clears the move.

10.6 Self-test
--------------

The self-test cases (``selftest_*`` in ``lickstart/benches/logic_cases.py``)
request the monitor's self-test (section 7.1) in lock and in every other
state. Each case that ends in lock checks that ``busy`` stays high with no
result from the cycle after the request until the result, that the result is
a pass 97 cycles after the request reaches the monitor or after ``LOCKED``
begins, that the loop stays in ``LOCKED`` on one coarse code with ``locked``
and ``gate_en`` high through the test and after it, and that register 15 then reads pass with the state ``LOCKED``
and ``CONTROL`` bit 5 reads 0. The following table gives the cases and their
outcome in the logic bench run of 145d6f3 (``python3 -m lickstart.benches.logic
--workers 2``, 2026-12-23, around the model at each corner). The whole bench
gave 128 cases with 847 checks, ``failures = 0`` and the 16 listed misses of
section 10.4, in 2.5 minutes of wall time and 4.8 minutes of processor time,
as did the same run of b8f3037.
The 20 self-test cases made 139 checks, and every one passed.

==============================  ==============================================  ==============================================  ======
case                            request                                         expected outcome                                result
==============================  ==============================================  ==============================================  ======
``selftest_C_N``                in lock after a cold start at ratio N = 24,     no result before it, busy for 97 cycles, then   pass
                                28, 32 and corner C = tt, ss, ff                pass; no window end and no monitor flag in the
                                                                                test windows, the judging window quiet
``selftest_search``             50 cycles into the cold start's ``SEARCH``      busy through the calibration, pass 97 cycles    pass
                                                                                after ``LOCKED`` begins
``selftest_acquire``            six cycles into the cold start's first          the same                                        pass
                                ``ACQUIRE``
``selftest_standby``            while resting in ``STANDBY``                    busy through standby and the wake, then the     pass
                                                                                test from the next ``LOCKED``
``selftest_standby_break``      standby requested 40 cycles into a test and     the test dropped with no result, run again      pass
                                cleared 40 cycles later                         whole after the wake, no search
``selftest_holdover_break``     40 missing reference cycles from 40 cycles      the same after ``REALIGN``                      pass
                                into a test
``selftest_realign``            six cycles into ``REALIGN`` after 40 missing    busy until ``LOCKED``, then the test            pass
                                reference cycles
``selftest_manual_hold``        while a manual start waits in ``HOLD`` under    busy until the manual start locks, then the     pass
                                a standby request                               test
``selftest_alarm``              50 cycles into the ``SEARCH`` of a cold start   busy until ``alarm`` rises, then busy, pass     pass
                                with the ring 25 % above the target at its      and fail low; the request in ``ALARM`` not
                                slowest code, and again in ``ALARM``            taken, register 15 reads ``ALARM`` alone
``selftest_band_move``          back to back while the ring is ramped to a      every test before the move passes, the one      pass
                                tracking move                                   broken by the move runs again after the
                                                                                move's lock and passes
``selftest_repeat``             again 40 cycles into a test, and again after    the second not taken (the result comes when     pass
                                its result                                      the first set it), the third clears the
                                                                                result and passes
``selftest_loss``               the ring stepped 3 % fast ten cycles into a     no window end in the test windows, the          pass
                                test                                            judging window flags ``up``, ``locked`` falls
                                                                                after it and a search follows, the test runs
                                                                                again from the new lock and passes
==============================  ==============================================  ==============================================  ======

In ``selftest_search`` the request waited 790 cycles through the
calibration, and in ``selftest_alarm`` 526 cycles until the alarm dropped
it. ``selftest_band_move`` passed 19 tests before the move, which broke the
20th. In ``selftest_loss`` ``locked`` fell 100 cycles after the request, two
cycles after the judging window flagged, the search locked again 836 cycles
after the request, and the test passed 97 cycles after that.

The case in which the monitor must fail the test is no case of the bench,
because it needs a faulty monitor. ``tests/test_monitor.py`` applies the
deliberate test bug ``tests/cases/monitor_up_stuck.patch`` to a copy of
``rtl/lickstart_monitor.sv``, which holds the over-frequency flag low, and
runs the self-test there in Icarus at ratio 32 with ``ck4`` at its nominal
frequency: it must end with ``busy`` low, ``pass`` low and ``fail`` high.
The same test bug is then applied to a copy of the whole RTL, which is
built and closed around the model at tt under cocotb as in the logic bench
(``tests/cases/selftest_fault_case.py``). A cold start locks, the self-test
is requested through ``CONTROL``, and register 15 must read ``fail`` with
the state ``LOCKED`` 98 cycles later, with ``locked`` held. On the RTL as it
is the same case reads ``pass`` and misses both of its result checks.

11 Flow
=======

The logic is taken through the stock OpenROAD flow (ORFS) for ASAP7 by the
flow bench (``python3 -m lickstart.benches.flow``, ``make flow``, bench
``flow``). It synthesises the same ``rtl/*.sv`` files as the logic bench with
Yosys's ``read_slang``, under ``flow/config.mk`` and the constraints of
``flow/lickstart_logic.sdc``, and writes everything under its output folder
in ``build/``. The bench reads its figures from the flow's own reports, and
a missing report, corner or line fails it.

11.1 Constraints
----------------

Times are in ps and capacitances in fF, the units of the ASAP7 Liberty. The
following table gives the clocks.

================  =======  =========  =====================================================
clock             port     period     role
================  =======  =========  =====================================================
``clk_ref``       clk_ref  4000 ps    reference domain
``clk_div``       clk_div  4000 ps    divided domain, asynchronous to ``clk_ref``
``clk_div_lock``  clk_div  4000 ps    the divided clock aligned with the reference in lock,
                                      created once the clock tree is built, for the
                                      synchronisers' first stages alone
================  =======  =========  =====================================================

``clk_ref`` and ``clk_div`` form two asynchronous clock groups, so no path
between the domains is timed through them. Every crossing of section 9 is
bounded instead through ``clk_div_lock``, which is physically exclusive with
``clk_div`` and times nothing inside the divided domain. The reference
toggle moves on the falling edge of ``clk_ref`` and is sampled by the aligned
divided edge, so its path to ``detector.toggle_sync`` is timed over half a
period for setup and hold. The arm (``detector.arm_ref`` to
``detector.arm_sync``) and ``holdover`` (to ``detector.holdover_sync``) are
levels, whose launch and sampling edges coincide in lock, so their data path
is bounded to one period with the clock latency ignored and their hold is not
checked. cntfe's Johnson word has no clock of the logic, and each bit must
reach ``counter.count_sync`` within 250 ps, a ck4 period of a 16 GHz ring, so
that a sample is the old word or the new one. The reset is released with the
dividers held, so its paths to ``clk_div_lock`` are false. The falling-edge
samples of ``early`` (``sequencer.decision``, into which synthesis merges
the filter's sample) and the toggle itself lie in ``clk_ref`` and are timed
over the half period that the clock's edges give, with no exception.

The clocks carry an uncertainty of 20 ps for setup and 10 ps for hold, and
every cell and net a derate of 0.95 early and 1.05 late. Inputs are driven by
``BUFx2_ASAP7_75t_R``, and each output carries 2 fF. The following table
gives the ports' budgets against ``clk_ref``.

=================================================  ==============  ==============  ==============================================
ports                                              input delay     output delay    source or load
=================================================  ==============  ==============  ==============================================
``rst_n``, ``reg_addr``, ``reg_wdata``,            100 to 1600 ps                  register master clocked on ``clk_ref``
``reg_write``
``reg_rdata``, ``locked``, ``alarm``                               0 to 1600 ps    the same master
``early``                                          20 to 500 ps                    detector's latch, sampled on the falling edge
``coarse``, ``fine``, ``prop``, ``trim``,                          0 to 1000 ps    analog banks, retimed or settled by the next
``sel``, ``div4_start``, ``div678_start``,                                         reference edge
``run_ring``, ``run_div``, ``clr``, ``gate_en``
``count``                                          asynchronous                    cntfe (ck4), 250 ps to its first stage
``holdover``                                                       asynchronous    driven from ``clk_div``, 1000 ps to the port
=================================================  ==============  ==============  ==============================================

11.2 Flow settings
------------------

Synthesis maps to the slow Liberty (``CORNER = WC``). Placement, the clock
tree, routing and the final report time the design at two corners at once,
``CORNERS = slow fast``, with the kit's slow (SS, 0.63 V, 100 C) and fast
(FF, 0.77 V, 25 C) NLDM libraries, and repair setup and hold against both with
a margin of 20 ps each. The stock repair inside clock tree synthesis is
skipped (``SKIP_CTS_REPAIR_TIMING = 1``), and a hook after the tree sets
``clock_tree_built``, reads the SDC again with the clocks propagated and
``clk_div_lock`` created, then repairs timing and legalises the placement.
After routing, a second hook writes each corner's worst setup and hold slack
over every path group and its power into ``6_corners.rpt`` beside the flow's
own reports.

The die is 50 by 50 um with a core of 45.68 by 45.68 um inset by 2.16 um, and
the global placement density is 0.50. Synthesis gave 6698 cells of 831 um²
(649 flip-flops, 246 um² of them), so the core is about 43 % full after the
flow's repairs.

11.3 Results
------------

The following table gives the figures of the flow bench
(``python3 -m lickstart.benches.flow --cores 3``) on the RTL with the
self-test, at commit 6ff30c0 on 2026-12-23. They come from the routed
netlist of the stock flow with the parasitics that OpenRCX extracted from its
routing, timed by the flow's own OpenSTA.

=====================================  ==========  ==========  =====================
figure                                 slow        fast        row
=====================================  ==========  ==========  =====================
violations after detailed routing      0                       ``flow_routing``
worst setup slack (ps)                 194.78      224.38      ``slack_slow_setup``,
                                                               ``slack_fast_setup``
worst hold slack (ps)                  41.30       18.49       ``slack_slow_hold``,
                                                               ``slack_fast_hold``
power, estimate (mW)                   1.11        1.78
standard-cell area (um²)               893.0
standard cells                         7784
=====================================  ==========  ==========  =====================

The detailed router left 1579, 137, 103, 4 and 4 violations after its first
five passes and none after the sixth. The cell count takes in the tap cells
and one tie cell at the unused set input of each flip-flop, and no filler.
The power is OpenSTA's estimate from the flow's default switching activity at
each corner, not from a simulated workload, and serves only as a scale. The
repair after the clock tree inserted 23 hold buffers. The run of 1b0bd57,
before the self-test, gave 0 violations, setup slack of 194.62 and 224.29 ps,
hold slack of 35.38 and 19.14 ps, 872.9 um² and 7660 cells.

The following figure shows routing layers M3 to M7 of that run's final GDS,
drawn by ``make flow-image`` (``lickstart/flow_image.py``). The power grid's
M5 and M6 stripes cross the core, and the pins sit on its edges.

.. image:: img/logic_routed.png
   :width: 480

The run of 6ff30c0 took 10.3 minutes of wall time and 23.7 processor
minutes (user 1331 s and system 90 s, from ``/usr/bin/time -v``) on 3
threads beside one logic bench, and that of 1b0bd57 11.6 minutes and 26.0
processor minutes. In the run of 1b0bd57 detailed routing took 428 s of
the 660 s that the steps logged, and global routing with its timing repair
57 s. Only the detailed router's
stock limit of 64 passes bounds it. The bench under ``signoff run
signoff/lickstart.toml --only =spec`` at d093a9d, with that row alone judged,
printed the same figures in 10.2 minutes (23.5 processor minutes), and
``flow_routing`` passed.

11.4 Fault
----------

The fault ``flow_period_ns`` (``tests/faults/flow_period_ns.patch``) writes
the clock periods in ns (4.0) in the ps-unit SDC. In a copy of 1b0bd57 with
the patch applied, the flow bench still routed with no violation, and gave a
worst setup slack of -3605.11 ps and a hold slack of -126.43 ps at the slow
corner (-3400.65 and -66.26 ps at the fast one), so ``slack_slow_setup``
fails. That run took 15.0 minutes of wall time and 34.8 processor minutes.
Most of the extra time went to the clock tree step (97 s against 24 s) and
global routing (193 s against 57 s), whose timing repairs gave up on all 1353
violating endpoints.
