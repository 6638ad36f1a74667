.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the design review and their cover
.. ---------------------------------------------------------------------------

==========================
lickstart design review
==========================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reading and
computing against the specification. Each finding below was shown with a
failing case, and the plan was fixed. The table gives the case, its severity,
the fix, the test or run that covers it, and its status in this release.
The figures in the status column come from the schematic runs named in the
README: the signoff run of commit 34696cf on a clean clone (the loop bench's
settling run with fitted behavioural ring and dividers, its transistor run
with the whole logic and its restart, the model's own loop through the same
step, the ring, gate, duty and model benches), the block drivers at each
corner and the ``lock-full`` record at tt. Rows that name an earlier run say
so. The model bench's figures are model figures, and its jitter an
estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - With ``rel`` on all three NANDs every node sat high in standby, so the
       start phase moved by a third of a period with the codes.
     - high
     - ``rel`` gates stage 1 only; the ring rests at 1, 0, 1 with one edge
       waiting.
     - Ring bench: first period after release against the settled period
       (``first_period_error_ps``, ``start_phase_error_ps``).
     - run at tt, ss and ff
   * - DR2
     - div4 had no start state, so the preset moved the first divided edge in
       steps of four ring periods, wider than the trim could cover.
     - high
     - div4 gets a two-bit start state; the trim has 5 bits with a step from
       5.4 ps (ff) to 14 ps (ss) and at least 167 ps of range at ff.
     - Retimer bench: trim step and range at every corner. The loop bench's
       restart at 8.0 GHz at every corner; at 6.0 and 7.0 GHz
       ``make restart RATIO=24`` and ``RATIO=28``, outside CI.
     - step 8.80, 13.10 and 5.46 ps (tt, ss, ff) and range 169 ps at ff;
       8.0 GHz restarts within 2.76, 5.49 and 2.30 ps of lock (tt, ss, ff,
       compared edges 8 to 16). At 6.0 and 7.0 GHz ``make ratios`` restarts
       within 3.69 ps at every corner on transistors (R13); the former
       restart bench's failure at ss (1317 ps, div678's held-state table) is
       repaired
   * - DR3
     - The restart bench only locked, entered standby and restarted, so the
       7 ps trim term assumed a calibration that was never run.
     - medium
     - The logic's own trial-restart calibration runs first.
     - Loop bench.
     - built; the logic's own preset search and trim calibration run around
       the model at each corner, and the transistor run loads their codes
       before its restart
   * - DR4
     - A one-unit element toggled on and off moves the phase by half a unit,
       and with two-edge latency the wide gear grew from 40 to 71 ps.
     - high
     - Proportional step per cycle at least four times the integral step;
       the wide gear starts at one unit and 1/16 unit of integral. Runs
       here moved it to both elements (1.25 units), and an acquisition phase
       now opens it (design notes, logic and co-simulation 6, 8 and 10 to
       12).
     - Loop bench (wide-gear acquisition from the start error), and the
       model bench's stability margins and bandwidth in each gear at every
       corner.
     - loop bench at tt, ss and ff (settling run: narrow gear by cycle
       94, 100 and 119); the acquisition model's stability ratios are 13.5, 16.8
       and 4.8 (``doc/logic.rst`` section 2.2); the model bench's wide gear
       has 5.7 to 8.8 dB of gain margin and 37 to 47 degrees
       of phase margin at 20.5 to 29.0 MHz (``doc/model.rst`` section 6); its bandwidth row is open
       (``signoff/pending``, design notes, loop noise model 6)
   * - DR5
     - Whole-unit integral steps in the narrow gear cycle at 14 ps peak to
       peak, about 4.2 ps rms in band.
     - high
     - First-order sigma-delta of the integral's fraction on one fine unit,
       narrow gear only.
     - Filter unit test of the sigma-delta mean (exact to 1/64 unit), and the
       model bench's jitter row at ss, which carries the fine bank with the
       sigma-delta and the limit cycle.
     - unit test passes; jitter row met, 2.01 ps at ss with 0.38 ps from
       the fine bank and 0.36 ps from the limit cycle (``doc/model.rst``
       section 6)
   * - DR6
     - One ck4 edge is 1.04 % of a 16-cycle count at 6 GHz, so a misjudged
       last coarse bit could end in ``alarm`` for a reachable frequency.
     - high
     - 64-cycle windows for the last three coarse bits, fine search over 64
       and 128 cycles, one coarse step and a second fine search before
       ``alarm``.
     - Logic bench cases at band edges and outside the range.
     - built; cold starts at every ratio and corner, ``count_phase`` and
       ``no_band`` pass (``doc/logic.rst`` section 10)
   * - DR7
     - After the search the dividers had run free, so the loop would close at
       an arbitrary phase and need thousands of cycles.
     - high
     - The cold start closes the loop through a calibrated phase-aligned
       restart; the reference's return realigns the dividers alone.
     - The model's cold start at ss and the logic bench's holdover case.
     - met; the model bench's cold start reaches the narrow gear in 3.11 us
       at ss, and the holdover case passes
   * - DR8
     - An enable flopped on the falling edge must settle with the latch in
       half a period, which fails at ss and passes a runt.
     - medium
     - Retime the enable on the rising edge.
     - Gate bench at every corner (row ``gate_pulse``).
     - met at tt, ss, ff
   * - DR9
     - One-fin devices in the clock gate and buffer give 1.5 % of duty-cycle
       error at the worst of 20 seeds against 0.5 % allocated.
     - medium
     - Every clock-path device in ckgate and outbuf has at least 16 fins; each
       device's mismatch share follows its own fin count.
     - Duty bench with 20 seeds at every corner (rows ``duty_low`` and
       ``duty_high``).
     - rows met at tt, ss, ff; with 32-fin taps the worst seed shifts the
       duty cycle by 0.46, 0.62 and 0.40 % (tt, ss, ff), still above the
       0.5 % allocated at ss (design notes, ring 9 and 11)
   * - DR10
     - In lock 8 to 40 % of code updates oppose the phase error when they
       land, because they answer a decision two edges old.
     - low
     - The lock-sign figure pairs each update with the decision that caused
       it.
     - Loop bench (``wrong_signs``).
     - met at tt, ss, ff (0 in both runs, with the phase-response check of
       R8)
   * - DR11
     - A lock from a 40 ps start on about 450 devices is likely over 30
       minutes a corner.
     - medium
     - The settling run at every corner beside one transistor run from the
       logic's codes; the full transistor lock at tt once, as a recorded make
       target.
     - Loop bench minutes and the ``lock-full`` record.
     - settling run and transistor run at every corner (38 to 58 minutes
       a corner in the signoff run); ``lock-full`` at tt on the re-sized
       ring reached the narrow gear at reference cycle 111 and held within
       1.54 ps over the last 16 of 125 cycles, in 205 minutes of transistor
       run after a 16-minute fit (``doc/runs/full_lock_tt.txt``)

2 Second review
===============

A second reading of the plan and the specification found the cases below.
Each held for the plan. R1 to R4 are now covered by cases of the logic bench
(``doc/logic.rst`` section 10), run around the loop model with block fits from
transistor runs (schematic) on 2026-12-21. R5 is covered by the loop bench's
transistor run and the model's own loop through the same step at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - ID
     - Failing case
     - Rule
     - Status
   * - R1
     - Nothing moves the coarse code after lock. A 1 % supply rise or a warm-up
       from -40 C moves the ring by more than the 9 fine units left at a
       search result near the end of the bank, so the loop saturates and
       slips cycles.
     - While tracking, a fine code within 8 units of an end moves the coarse
       code one band and offsets the integral by that band's step; loss of
       lock reruns the search. Tested with supply and temperature ramps in
       the model.
     - repaired; cases ``drift_supply_tt`` and ``drift_temperature_tt``
       hold lock over the supply and the temperature ramp with at most 62.4
       and 69.5 ps of phase error while the coarse code moves over 29 to 38
       and 23 to 40 (logic bench on the cases of 6654776, model). Each carry length learns its own
       band step (design notes, logic 16 and 17).
   * - R2
     - No step chooses the divider presets, and at 6 GHz one fixed preset
       cannot serve both ff and ss.
     - The logic finds the preset by four-cycle trial restarts at the least
       trim before the trim search; the restart bench also runs at 6 GHz.
     - built; cases ``preset_ss_24`` and ``preset_ff_24`` start within the
       largest trim step and 2 ps (-13.8 and -6.2 ps) around the model. On transistors the
       6 GHz restart of the former restart bench failed at ss: div678 held
       at start 5 with modulus 6 gives its first edge two ``ck4`` edges
       before the one that the model and the sequencer count on (design
       notes, restart bench 4). The model and the sequencer now follow the
       block's table at every modulus, and the restarts at 6.0 and 7.0 GHz
       hold within 3.69 ps at every corner on transistors (R13).
   * - R3
     - A one-edge count error in the coarse search can leave the coarse code a
       band off, and a single-band correction then ends a good cold start in
       ``alarm``.
     - After the first fine measurement the coarse code moves by as many
       bands as the measured error requires; the logic bench covers the count
       phase.
     - repaired; case ``count_phase`` locks in all eight searches at ff and
       ratio 24, two of them after a coarse correction
   * - R4
     - Refining the trim after lock restarts the ring while ``locked`` is high
       and the gate open, so ``ck_tx`` stops.
     - The gate stays closed and ``locked`` low until trim refinement and the
       relock after it are complete; the logic bench checks the order.
     - repaired; every cold-start case checks the gate closed and
       ``locked`` low until the relock after refinement, and both held
       from then on
   * - R5
     - The model-agreement figure could compare the model with a behavioural
       ring fitted from the same benches, so a 30 % error in the proportional
       step would pass.
     - At each corner a short transistor run starts with a phase step, and
       the row's figure compares its correction per cycle with the model's.
     - replaced by R14: ``step_error_pct`` now compares the transistor
       run's whole response to its reference step with the model's own loop
       through the same step, edge by edge; 16.27, 30.68 and 30.33 % (tt, ss, ff), the
       row open in ``signoff/pending`` (design notes, loop bench 15).

3 Review of the first release
=============================

The first release was read as a designer reads it (netlists, benches, loop
code), with short benches at tt and the crossings. Each case below is
repaired in this release, and the table names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R6
     - No device carried junction areas, so the card's junction
       capacitances never loaded a node. With areas, ring ``f_high`` at tt
       fell from 11.26 to about 9.6 GHz, and ss fell under 8.0 GHz.
     - high
     - Areas and perimeters on every device from the ASAP7 diffusion
       geometry (``doc/blocks.rst`` section 1.1), then the ring re-sized.
     - ``tests/test_junctions.py`` on every leaf cell; every block bench and
       the loop bench at the three corners; the crossing table.
     - repaired; ring re-sized (design notes, ring 11 and 12). Every row met before is met at tt, ss and ff in the signoff run of d070f46, and every block ran at the four crossings
   * - R7
     - The settling run started from the fitted lock code, but the fine
       search resolves only about 3 fine units. The old wide gear reached the
       narrow gear near cycle 600, with 230 ps swings, for 3 units of error.
     - medium-high
     - An acquisition phase opens the wide gear (design notes, logic and
       co-simulation 10 to 12). The settling run starts 3 fine units below
       the lock code.
     - ``tests/test_acquisition.py`` (model against the RTL in Icarus), the
       model's grid (``make acquisition``), the loop bench's settling run at
       every corner.
     - repaired; settling run from a preset one search resolution off reached the narrow gear at cycle 104, 89 and 113 (tt, ss, ff); model worst case cycle 155 of a 250-cycle budget
   * - R8
     - In the forced narrow gear ``prop[0]`` equals the decision by
       construction, so ``lock_sign`` could not see a ring element acting in
       reverse.
     - medium
     - The transistor run also fits the change of phase error per cycle
       against the element state, and a wrong sign or a size far from the
       fit counts as a wrong sign.
     - Loop bench (``wrong_signs``, ``step_error_pct``),
       ``tests/test_loop.py``.
     - repaired in the signoff run of ebeb47c (element response 0.95, 1.16
       and 1.06 times the fit). The merged transistor run of this release
       runs the wide gear, where the element follows every decision, and
       counts an element or unit step against its decision as a wrong sign
       (0 at tt, ss and ff); the element's size is now seen through the step
       comparison of R14, which has no separate element fit
   * - R9
     - The loop figure code had no tests. ``devices()`` counted blank lines
       and ``cost()`` divided by rejected time points too.
     - medium
     - Known-answer tests, a true transistor count and the cost over
       accepted points.
     - ``tests/test_loop.py``.
     - repaired; ``tests/test_loop.py``. 627 transistors in the transistor run, 30 us a transistor and accepted step
   * - R10
     - ``early``, ``div`` and the count bits had no logic input load, and the
       fine and proportional lines no route or output resistance.
     - low
     - Input-pin loads on the logic's inputs, and the code lines driven
       through the same resistance and route as the static lines.
     - Loop bench transistor run.
     - repaired; 0.559 fF input pin (a DFFHQNx1 D pin of the kit's Liberty) and 2 fF of route on each logic input
   * - R11
     - The behavioural ring pulled in 16 % faster than the transistors
       (1.00 against 0.86 ps a cycle at tt).
     - low
     - The elements are fitted in the chain run at the lock code with the
       lines driven as in the loop, and the fit's error is printed.
     - Loop bench (``element_fit_error_pct`` until ebeb47c, then
       ``step_error_pct``).
     - repaired in the signoff run of ebeb47c: fit error -5.4, +16.2 and
       +5.8 % (tt, ss, ff). The elements still come from two runs after the
       ring has settled from its release (design notes, loop bench 5); the
       separate fit error is replaced by the step comparison of R14, open
   * - R12
     - The band search runs the ring up to its highest frequency, but div4
       was benched only to 12 GHz at ff.
     - medium
     - div4 and cntfe are benched at the ring's highest frequency of each
       corner.
     - div4 and cntfe benches at tt, ss and ff.
     - repaired; div4 divided at 12.5, 9.5 and 15.5 GHz and cntfe counted at a quarter of each (tt, ss, ff), about 5 % above the ring's highest frequency

4 Review of the second release
==============================

The second release was read as a designer reads it (the sequencer and filter
RTL, the model and its block fits, the loop and restart benches and their
records), and the project's own nonlinear loop model was run on its committed
block fits; that review started no transistor run. R18 and R23 are
repaired in this release, and R14 is built, with its row still open. R15 and
R16 were repaired since in the logic, shown around the model, and R20 with
a carry move on transistors. R17 is answered by the operating limits from the
model (``doc/limits.rst``). The others are open, each under its key in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13
     - div678's first divided edge after release depends on the modulus
       (at modulus 7 starts 4 to 7 give it on ``ck4`` edge ``start``, at
       modulus 6 they repeat edges 3 to 6), while the sequencer's preset and
       the model's divider assume one table; the restart at 6.0 GHz at ss was
       off by -1325 ps.
     - high
     - One first-edge table for each modulus in the RTL and the model, the
       div678 bench measuring it at all three moduli, and the restart on
       transistors at ratios 24 and 28.
     - The model's ``first_quarter`` and ``presets_for`` and the
       sequencer's ``presets_for`` share one table (``tests/test_model.py``
       checks every start and edge count, the sequencer's testbench every
       ring edge of every ratio); the div678 bench prints the first edge of
       every start at moduli 6, 7 and 8 and the count that differs from the
       table (0 at ss, ``doc/blocks.rst``); the logic bench's
       ``restart_C_N`` cases around the model at every ratio and corner;
       ``make ratios`` on transistors (``doc/runs/restart_ratios.txt`` and,
       for ff at ratio 28, ``doc/runs/restart_ratios_ff28.txt``).
     - repaired: restart 1.90, 2.54 and 0.51 ps at ratio 24 (tt, ss, ff)
       and 2.91, 3.69 and 1.19 ps at ratio 28 (tt, ss, ff) on transistors
       (schematic) from the eighth compared edge, against 30 ps; ff at ratio
       28 at a 1 ps step in its third attempt (design notes, restart bench 7
       to 9)
   * - R14
     - ``model_agreement`` was the fit error of the ring element's per-cycle
       step over six cycles, so the model's latency, integral path and gear
       never ran.
     - medium-high
     - The model's own time-domain loop runs the transistor run's phase step
       from the same codes, integral and state, and the two corrections are
       compared edge by edge over the whole response.
     - Loop bench (``step_error_pct``) at tt, ss and ff;
       ``tests/test_measure.py`` (a response scaled by 1.3 reads 30 %, one
       edge late is caught, an empty or garbled trace fails).
     - built, not met: ``step_error_pct`` 16.27, 30.68 and 30.33 % (tt,
       ss, ff), with the narrow gear on compared edge 38, 11 and 15 on
       transistors against 38, 14 and 18 in the model; open in
       ``signoff/pending`` after three attempts, the detector's offset in
       the loop found as the cause at ss (design notes, loop bench 15)
   * - R15
     - After a wake or the reference's return ACQUIRE has no exit but the
       gear shift, so a ring that drifted past the fine bank's headroom runs
       off frequency with ``locked`` low and no ``alarm``.
     - high
     - Outside the cold start ``ACQUIRE`` keeps the loss-of-lock detector
       (96 decisions of one sign, or four runs of 32, the cycle slips from
       0.52 to 1.56 %) and the holdover detector live, and a loss starts a
       new search. An integral at its clamp on two successive cycles moves
       the band one towards the clamp, the integral offset by the band's
       step as in a tracking move, at most twice before the narrow gear
       returns; with the coarse code at that end, or after two moves, a new
       search, whose own ``alarm`` marks that no band serves. The cold
       start's acquisition takes the clamp exit too, with ``alarm`` when no
       move serves (``doc/logic.rst`` section 5.3).
     - Logic bench around the model: ``acquire_clamp`` and
       ``acquire_clamp_end`` (directed clamp at coarse 33 and 127), and
       ``standby_shift_tt``, ``_ss``, ``holdover_shift_tt``, ``_ss`` (the
       ring 0.5 % faster over a restart).
     - repaired around the model in the whole logic bench of f6a9e07:
       ``acquire_clamp`` moved 33 to 34 and locked 239 cycles after the
       release with the gate open and no search; ``acquire_clamp_end``
       searched and set ``alarm``. A 0.5 % shift over standby or holdover
       is lost and found again only through a search (905 to 932 cycles),
       listed as ``logic_ring_shift``. No transistor run
   * - R16
     - A supply step of 0.2 mV in lock gave 114 same-sign decisions in the
       model's narrow gear, past the 96 that declare loss of lock, and loss
       of lock stops ``ck_tx`` for a 3 us cold start.
     - high
     - On a loss in phase in the narrow gear the loop falls back to the wide
       gear with the gate open, ``locked`` low and the integral preset to
       keep the mean frequency, as ``WAKE`` does; a second loss before the
       narrow gear and ``locked`` return, or a loss in frequency (1.5 %,
       beyond the fine bank), starts a search. A 5 mV step slipped cycles in
       runs of 77 with ``locked`` high; the acquisition counts four runs of
       32 as a loss, and in lock the monitor windows' count four ck4 edges
       off is one (F2; design notes, logic 18 and 32). The ring's pushing
       and the steps and ramps that each gear holds are stated from the
       model in ``doc/limits.rst``.
     - Logic bench around the model: ``loss_of_lock`` (0.3 % step: fallback,
       then a search on the second loss; 3 %: a search at once) and
       ``supply_tt``/``supply_ss`` at 0.2, 0.5, 1 and 5 mV, the ring's
       pushing from the corner's block fit.
     - repaired around the model in the whole logic bench of f6a9e07 for the
       steps the wide gear holds: 0.2 mV recovered without a cold start at
       tt and ss (29.1 and 24.1 ps, locked again after 154 and 127 cycles);
       0.5, 1 and 5 mV at tt and 0.5 and 5 mV at ss ended in a search
       (``logic_supply_step``), and 1 mV at ss in the search's ``alarm``
       (a two-band move of the search, mended since, design notes, logic
       30). A fallback into the acquisition recovered 0.5 mV at tt and ss
       and 1 mV at ss in a trial build (design
       notes, logic 19). The operating limits (``make limits`` at commit
       6d796ea, model figures, ``doc/limits.rst`` section 3) give at ratio 32
       0.155 to 0.191 mV for the narrow gear alone, 0.32 to 0.50 mV for the
       wide gear and 2.0 to 2.3 mV for the acquisition, and with the
       fallback into the acquisition merged the sequencer returns to the
       narrow gear without a search from 0.98 to 1.17 mV at every instant
       tried (0.82 mV at worst, tt and ratio 24)
   * - R17
     - The restart holds on an ideal supply at constant temperature; 0.5 mV
       or 1 K of change over standby gave 31.5 and 60 ps in the model.
     - medium
     - The restart's sensitivity to supply and temperature change over
       standby, from the model, in the datasheet.
     - ``make limits``: the sequencer's standby and wake in the logic
       harness around the model, with the ring's supply or temperature moved
       while it is held, bisected to 30 ps over compared edges 8 to 16 in
       each direction at every corner and ratio (``doc/limits.rst`` section
       4). The logic bench shows a ring 0.5 % off after standby, which ends
       in a search (``standby_shift_tt``, ``standby_shift_ss``, listed
       misses).
     - repaired in the model (``make limits`` at commit 6d796ea, model
       figures): at ratio 32 the restart stays within 30 ps for supply
       changes over standby of +0.38 and -0.49 mV at tt, +0.52 and -0.52 mV
       at ss and +0.43 and -0.62 mV at ff, and temperature changes of +0.62
       and -0.49 K, +0.67 and -0.67 K and +0.68 and -0.47 K; over the three
       ratios 0.34 mV and 0.44 K at worst (ss, ratio 24)
   * - R18
     - The restart benches forced the narrow gear and judged edges 8 to 10,
       while the sequencer's WAKE enters the wide gear with a shifted
       integral.
     - medium
     - The restart on transistors is driven by the sequencer itself, in the
       run that shows count and sign, and judged from the eighth compared
       edge through the sixteenth.
     - Loop bench (``restart_error_ps``, row ``restart_phase``) at tt, ss
       and ff.
     - repaired; ``restart_error_ps`` 2.76, 5.49 and 2.30 ps (tt, ss, ff)
       over compared edges 8 to 16 after the sequencer's STANDBY and WAKE,
       in the run that gives ``count_error`` 0 and ``wrong_signs`` 0 over
       every compared cycle (signoff run of 34696cf, schematic)
   * - R19
     - After holdover REALIGN's presets ignored the ring's own start delay,
       so the first divided edge returned 1 to 2.6 ring periods early
       (-257.8 ps at tt and ratio 32 around the model, relocked after 196
       cycles).
     - medium
     - REALIGN finds the running ring's edge count by trial releases of the
       dividers alone with the gate open and the filter held at the lock's
       mean code, from the restart's count (read from the presets in force,
       a manual start's too) plus three, one ring edge earlier a trial until
       the decision is early, and then enters ACQUIRE in the wide gear with
       the restart's presets put back (``doc/logic.rst`` section 6).
     - Logic bench: ``holdover`` (tt, ratio 32), ``holdover_C_N`` at the
       other ratios and corners and ``holdover_manual`` after a manual
       start, each with the first error after the return within one ring
       period (``first_error_ps``), the gate enable never low and relock;
       ``tests/test_sequencer_presets.py`` for the edge counts.
     - repaired; first error -5.8 ps at tt and ratio 32 (relocked in 35
       cycles) and -2.2 to -123.5 ps over the nine ratios and corners, each
       within its ring period, in the logic bench run of commit 886a07e
       (``doc/logic.rst`` section 10.1, model figures)
   * - R20
     - A coarse move in tracking changes the running ring while ``locked``
       stays high, and no transistor run switches a carry on a running ring.
     - medium
     - ``locked`` low through a move, its phase hit reported apart from the
       ramp lag, a carry move on transistors. A move now goes back to
       ``ACQUIRE``, and ``locked`` rises when the narrow gear returns; a
       narrow gear reached with the integral already in a tracking margin
       moves on without raising ``locked``.
     - Logic bench around the model: ``drift_supply_tt`` and
       ``drift_temperature_tt`` (each move's hit as figures). The
       band-move bench (``make band-move``, outside CI): the sequencer's
       own move across the carry from 63 to 64, all seven bits, on
       transistors at tt and ratio 24 with the supply 15.1 mV low, beside
       the logic around the model from the same writes.
     - repaired: in the whole logic bench on the cases of 6654776 the drift
       cases' 18 and 27 moves held ``locked`` low for 82 to 154 cycles
       each, with hits of 31 to 66 ps within eight cycles from at most
       1.5 ps before the move, and 69.5 ps at worst until lock (model
       figures). In ``doc/runs/band_move_tt.txt`` (commit fb31410,
       schematic) the move left ``LOCKED`` after 7 locked edges with a
       band step of 23 units written, the ring's own. The phase went from
       -2.75 ps to 13.88 ps on the next edge, the narrow gear returned
       after 105 cycles, the sequencer learned 22.92 units against 22.89
       on the ring's releases, and no cycle miscounted. Around the model
       with its own step of 18 units: 13.03 ps and 87 cycles; with the
       written 23 units, 5 off its own step, -14.87 ps and 120 cycles
       (model figures)
   * - R21
     - ``ck_tx`` drives an ideal 10 fF, so duty and pulse are shown at one
       light load.
     - medium
     - Duty and pulse at 10, 20 and 40 fF behind a route, in the datasheet.
     - ``make load-report``: the gate and duty benches at every corner with
       10 fF at the buffer and with 20 and 40 fF behind 50 um of M4
       (``tx_route``), read at the transmitter pin, in ``doc/limits.rst``
       (section Output load).
     - table built from the runs of 756691f (schematic), now also behind
       10 um of the same M4 (``tx_route_short``). Behind 10 um, 20 fF meets
       both rows at every corner, so a 20 fF pin may sit up to 10 um from
       the buffer, and 40 fF still misses at ss (44.87 % shortest pulse,
       45.20 % lowest duty), set by the buffer and the route together.
       Behind 50 um, 20 fF at ss and 40 fF at tt and ss miss the gate and
       duty rows (11.17 to 39.23 % shortest pulse, 42.37 to 46.87 % lowest
       duty), set mainly by the route's RC (design notes, clock gate and
       output buffer 2 and 3); open (``ck_tx_load_20ff``,
       ``ck_tx_load_40ff``)
   * - R22
     - STANDBY never raised ``clr``, so cntfe kept its state only dynamically
       through a standby of any length. ``reference_spur`` is a limit-cycle
       tone, and the ring's thermal noise has no second check.
     - low
     - ``clr`` raised with the hold in STANDBY and lowered with the
       restart's release. The spur is stated as a tone of the limit cycle or
       the sigma-delta (``doc/model.rst`` section 4.1). The ring's noise is
       checked a second way by seeded noise currents at its nodes in a
       transient, sized from the same bias points and modulated over the
       cycle (``doc/model.rst`` section 8).
     - Logic bench: ``standby`` and the nine ``restart_C_N`` cases check
       ``clr`` high from the hold to the release and low from then on.
       ``make ring-noise-check`` at each corner, with the test currents of
       ``python3 -m lickstart.tnoise --test-currents``.
     - ``clr`` repaired, the standby and restart cases passing in the logic
       bench run of commit 886a07e. In the transient-noise runs of 3bc36b9,
       522c3d0 and ada240b (schematic, estimates from device noise) the
       white coefficient came within 7 % of the ISF estimate at tt, ss
       and ff, and the test currents of 5a9f0d4 gave the flicker
       coefficient within 10 %. The ring's FoM is 165.4, 164.2 and
       166.3 dB, 4.1 to 4.4 dB under the ceiling of the ring
       bound. At ss the transient's σ² exceeds the estimate by 20 to 30 %
       at lags of 20 to 100 cycles, stated with its likely cause, a slow
       state of the ring that the kicks cannot see. Repaired, the slow
       state open (``ring_noise_slow_state``)
   * - R23
     - The circuit fault that moves a model row (``ring_prop_unit``) was
       planted at a release only, so no CI run showed that the model bench
       catches it.
     - medium
     - The fault runs in every CI run, aimed at the narrow gear's bandwidth
       row, which it moves by more than three times.
     - The fault group of every signoff run (``ring_prop_unit``, row
       ``bandwidth_narrow``).
     - repaired; in the fault group of the signoff run the narrow gear
       reached 26.16, 25.27 and 27.21 MHz (tt, ss, ff; model figures), over
       25 MHz at every corner, so the fault was caught

5 Review of the restarts at every ratio and the guarded modes
=============================================================

The release that restarts at every ratio and guards every way back into lock
was read as a designer reads it (the sequencer, filter and holdover RTL, the
logic's document and cases, the loop deck and its records, and the pending
list). One reviewer confirmed the first finding in a short Icarus run, and
the project's nonlinear loop model was run again on the committed block fits
with supply steps in lock. R24, R25 and R26 concern the sequencer and are
repaired in the logic, shown around the model in the whole logic bench run
of d2c6cb2 (``doc/logic.rst`` sections 10.4 and 10.5, model figures).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R24
     - A standby request was acted on in ``LOCKED`` alone. From reset,
       ``CONTROL`` written with ``manual`` and ``standby`` together opened
       the gate for 8 reference cycles and pulsed ``locked`` for one before
       ``STANDBY``; a cold start under the request pulsed ``locked`` at its
       end, ``ACQUIRE`` waited for the narrow gear with the gate open, and
       ``ALARM`` ignored the request.
     - high
     - A request closes the gate at once in every state and ``locked``
       never rises under it. A cold start finishes its search and both trim
       calibrations with the gate closed and rests in ``STANDBY`` (after
       its first band move, still with the gate closed, where the
       refinement ends in a tracking margin), a manual
       start waits in ``HOLD``, and every other state enters ``STANDBY``
       directly, ``ALARM`` included, whose wake returns to ``ALARM``. The
       wake restarts the filter from the mean code of the phase it stopped
       in (``doc/logic.rst`` section 6.1).
     - Logic bench around the model, each case at tt, ss and ff
       (``doc/logic.rst`` section 10.5): ``standby_manual_C``,
       ``standby_search_C_N`` and ``standby_realign_C_N`` at ratios 24, 28
       and 32, ``standby_sel_C``, ``standby_wake_C``, ``standby_moving_C``
       and ``standby_alarm_C``, each with ``gate_en`` and ``locked`` low
       while requested and the restart row after the wake.
     - repaired around the model: every case passed in the signoff run of
       623402a, restart errors 2.5 to 8.2 ps from the eighth compared edge,
       and 10.5 to 17.5 ps after a standby in a band move's acquisition
       (model figures)
   * - R25
     - The holdover detector was not armed in ``REALIGN``, so a second gap
       in the reference during its trials set no ``holdover``, left the gate
       open with no flag, and could end ``REALIGN`` on a decision taken
       across the gap. A loss while the dividers are held cannot be seen
       from ``clk_div``.
     - medium
     - The detector stays armed in ``REALIGN``, whose trials wait with the
       dividers running until ``holdover`` falls and start again from the
       kept presets after a second gap. The loss that ``clk_div`` cannot
       see (``STANDBY`` after the hold, ``WAKE``'s release cycle, a trial's
       hold cycle) is stated in ``doc/logic.rst`` section 6.2.
     - Logic bench around the model, each case at tt, ss and ff:
       ``holdover_gap_C_N`` at ratios 24, 28 and 32 (a second gap of 20
       cycles 15 cycles after the return) and ``holdover_moving_C`` (a gap
       from a band move's acquisition).
     - repaired around the model: ``holdover`` high through every second
       gap, first errors after the return -6.1 to -115.1 ps, each within
       one ring period of the detector's threshold, and lock 94 to 146
       cycles after it, with the gate open and no search, in the signoff
       run of 623402a (model figures)
   * - R26
     - The fallback to the wide gear after a loss in phase held a 0.2 mV
       supply step but not 0.5 mV, because the wide gear's integral slews
       2/64 unit a cycle.
     - medium-high
     - The first loss in phase in the narrow gear falls back into the
       acquisition (12/64 unit a cycle, 5.25 units of proportional step)
       with the gate open and the mean code kept, and only a second loss
       searches.
     - Logic bench around the model: ``loss_of_lock`` and
       ``supply_tt``/``supply_ss``/``supply_ff`` at 0.2, 0.5, 1 and 5 mV,
       and the ring
       shifts over a restart (``doc/logic.rst`` section 10.4).
     - repaired around the model for 0.2 and 0.5 mV at every corner and
       1 mV at ss and ff (lock again after 162 to 354 cycles, no search);
       1 mV at tt and 5 mV at every corner still end in a search and stay listed misses
       (``logic_supply_step``), and the 0.5 % ring shifts over a restart
       (``logic_ring_shift``). The operating limits are not restated here


6 Review of the logic's constraints
===================================

The logic had no constraints when it was reviewed after the release of
623402a. The finding below is repaired in the RTL and the logic's SDC, and
shown by the flow bench and the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R28
     - ``holdover_arm`` reached the ``clk_div`` domain from a combinational
       decode of the sequencer's state, so a glitch of the decode could be
       sampled by its synchroniser, and the holdover bit of the status
       register was read from the ``clk_div`` domain through the register
       read mux. No constraints existed for the logic.
     - low
     - The arm is registered in ``clk_ref`` (``detector.arm_ref``) before
       ``detector.arm_sync``, and the status bit is read from the
       synchronised ``holdover_ref``. ``flow/lickstart_logic.sdc`` declares
       ``clk_div`` asynchronous to ``clk_ref``, times the falling-edge
       samples over their half period and bounds every crossing of
       ``doc/logic.rst`` section 9 through ``clk_div_lock``, the divided
       clock in lock. The ``holdover`` port is stated as asynchronous
       (``doc/logic.rst`` sections 9 and 11.1).
     - Flow bench (``flow_routing`` and the four slack rows) on the stock
       ORFS flow at its slow and fast corners; the whole logic bench around
       the model.
     - repaired: in the flow bench's run of 1b0bd57 (``make flow``,
       2026-12-23, routed netlist of the stock flow) no routing violation,
       setup slack 194.62 and 224.29 ps and hold slack 35.38 and 19.14 ps
       (slow, fast); the whole logic bench at e05a5cc printed
       ``failures = 0`` with the same 16 listed misses and every check's
       outcome and figure as at 636bd04 (model figures)

7 Faults found after the reviews
================================

The faults below were found after the reviews: F1 around the model by
sweeping the cold start over the ring's frequency and F2 by holding lock with
the ring's noise, both repaired in the RTL, and F3 by a band sweep of the ring
at a corner crossing, still open, and F4 around the model with a band step
as wide as the ring's band sweep gives at ss, repaired in the RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Cold start at tt, ratio 28, ring 0.66 to 0.78 % fast: ``alarm``.
     - high
     - Band step between two 128-cycle counts; nearer of two codes taken.
     - ``search_scale_tt_28``, ``search_jump``, ``make search-sweep``
     - repaired: 1089 of 1089 locked at fc2d780 and b2867a6 (model)
   * - F2
     - Ring thermal noise at ff: the four-run slip test exits ``LOCKED``.
     - high
     - In lock a slip is the monitor windows' count four ck4 edges off.
     - ``noise_lock_C_N``, ``slip_steps_C_N``
     - repaired: no exit in 180 records, RTL of 6d796ea (model)
   * - F3
     - ss, 0.665 V, -40 C: coarse 50's fine range 1.149 times its step.
     - low
     - Ring bench sweeps every band in 6.0 to 8.0 GHz; ring not re-sized.
     - ring bench, ``make crossings``
     - open: 1.149 at 951383d (schematic); three fins a unit gave 1.235
       but worsened ``model_agreement``
   * - F4
     - ss, coarse 36 to 37 a step of 56.5 units: bands move to and fro.
     - medium
     - A tracking move waits until the integral offset by its step lands
       2 units clear of the new band's other margin.
     - ``wide_step_cold_ss*``, ``wide_step_drift_ss*``
     - repaired (model); one start listed under ``logic_search_bank_end``
