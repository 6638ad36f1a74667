.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=================================
lickstart design notes, failures
=================================

Each note gives a failure met while designing, its cause and its fix. All of
them come from schematic simulation in ngspice with the ASAP7 models.

1 Ring oscillator
=================

1. Ideal capacitors in the coarse bank gave an estimated 1.9 % coarse step at
   ss. The 20 % spread of ideal capacitors works against the ring's own speed
   spread. The coarse bank now uses MOS capacitors, which follow the
   transistor corner.
2. A bank of varactors alone gave an all-off to all-on ratio of 1.9 to 2.1,
   where about 2.4 is needed. Switched MOS capacitors with an on to off ratio
   of about 13 replaced them.
3. The wire load on each coarse slice's internal net made the small bits
   non-binary, so the carries were not monotonic. Each slice of weight *w*
   now carries (*w* - 1) extra wire loads, which keeps the weights binary at
   every corner.
4. Single-sided switched capacitors moved the duty cycle with the code (1.8 %
   over a fifth of the range). Complementary p and n capacitors behind a
   transmission gate load both halves of the swing equally.
5. Equal pull-up and pull-down stacks gave 46 % duty. The pull-up is now 84
   fins against 56.
6. The quarter-unit element measured 0.075 unit in the full ring, though a
   small test ring showed 0.28. It is now an lvt p varactor less an rvt n
   varactor, sized in the ring itself.
7. The subcircuit multiplier ``m`` does not scale OSDI devices in ngspice, so
   every binary weight has its own leaf cell.
8. The operating point failed at ss and -40 C with every fine unit on. The
   ring bench seeds it with the standby state through ``.nodeset``.
9. The duty bench showed the 4-fin tap inverter moving the duty cycle at
   ``ck_tx`` by 1.68 % at the worst of 20 mismatch seeds (tt), against 0.5 %
   allocated to mismatch. The tap input follows a slow ring node, so its
   threshold offset becomes a large timing offset. 32-fin taps brought it to
   0.52 % but cost 10 % of the top frequency (8.36 GHz at ss, under the
   8.4 GHz target). The taps and their dummies are now 24 fins: 0.61 % at the
   worst seed and 8.61 GHz at ss.
10. In the first whole CI run the duty bench at ff stopped on mismatch seed 1:
    the operating point failed on a singular matrix at internal device nodes,
    and gmin and source stepping failed after it. The nominal deck and the
    other seeds had passed. The deck now uses KLU, as the loop decks do, and
    all 20 seeds at ff run (duty 49.24 to 50.18 %, run of 2026-12-20).
11. No device carried junction areas, so the card's junction capacitances
    never loaded a node. With the areas of the rule in ``doc/blocks.rst``
    section 1.1 on every device, the ring with every unit off ran at 7.27 GHz
    at ss, 9.63 at tt and 12.03 at ff (single-code releases of the ring bench,
    2026-12-20), under the 8.4 GHz target at ss. With every unit on it still
    reached 4.93 GHz at ff, so the tuning ratio was just the 1.47 that the two
    ends need, with no margin to trade. The ring without any bank ran at only
    9.0 GHz at ss: the three-device stacks put 364 fins of gate on each node,
    which left too little of the node capacitance to the banks. The stage now
    pulls up through two 54-fin devices and down through three, and the taps
    are 32 fins (the spare speed pays for the duty-cycle mismatch of note 9).
    The ring bench gave 9.06, 11.90 and 14.84 GHz with every unit off and
    2.99, 4.08 and 5.25 GHz with every unit on (ss, tt, ff), and fine over
    coarse in the tightest band that meets 6.0 to 8.0 GHz 1.30, 1.41 and
    1.63 (coarse 32, 66 and 90; ``signoff sim`` of the ring bench at
    951383d, schematic). Slow and cold it misses (note 15).
12. The switch drains of the coarse bank put junction load on the ring nodes
    in both states. Two slices that keep them off the nodes were tried at tt
    with the new stage: capacitor gates on the node with the switches to the
    rails behind them, and varactor pairs whose diffusions the code line
    drives. Both tuned from 10.4 to 7.3 GHz over the whole coarse code (ratio
    1.41), against 12.1 to 4.2 GHz (2.85) for the transmission-gate slice,
    because a MOS capacitor's overlap and fringe capacitance stays on the node
    when it is off. The transmission-gate slice is kept.
13. Only the stage outputs' wire loads followed ``ring_wire``. The stages'
    inner nets, the coarse slices' nets and code inverters, and the tap and
    clock driver outputs kept ``cwire*cscale``, so a doubled ``ring_wire``
    moved 1 of the 132 wire loads on a ring node with every coarse bit on.
    Every wire load in a ``ring_*`` leaf cell now carries ``ring_wire``. It
    is 1 at every corner, so no sign-off figure moves.
14. At ``ring_wire`` = 2 the fine range over the step to the next code, in
    the tightest band that meets 6.0 to 8.0 GHz, falls to 1.14 at tt
    (coarse 50) and 1.01 at ss (coarse 24), under the 1.2 of its row, and
    to 1.36 at ff, against 1.41, 1.30 and 1.63 at ``ring_wire`` = 1
    (``make wire-ring`` at 951383d, schematic). The doubled wire loads add
    to the coarse slices' switched capacitance: at ss, coarse 24's step
    grows from 1.21 to 1.49 % while its fine range falls only from 1.59 to
    1.51 %. A wider fine range or smaller coarse
    slices would mend it, but either re-sizes the ring and moves every row,
    so the case stands in ``signoff/pending``.
15. Slow and cold (ss, 0.665 V, -40 C) the ring bench gave fine over
    coarse 1.26, read at coarse 0 above 10 GHz, where the fine range's share
    is widest. As the switched coarse capacitance grows, that share falls
    towards 6 GHz faster than the coarse step's: ``make crossings`` at
    951383d gives 1.149 at coarse 50, 6.1 GHz (1.128 % over a step of
    0.981 %). The bench now sweeps every band that meets 6.0 to 8.0 GHz and
    takes the tightest. Its first version swept up to coarse 126 in two runs
    after the releases and passed the 60-minute limit at ff in CI; the span
    now ends two codes past the curve's estimate, with coarse 127 on the
    curve, and three runs go beside the releases. Three fins of capacitor a
    coarse weight unit instead of four gave 1.235 at coarse 56 there
    (``make crossings`` at d21f40b), but in the loop bench of the signoff
    run at ss the model's agreement with the transistors after the phase
    step fell from 30.7 to 103.4 % (narrow gear on compared edge 33 against
    43), so that ring was left out (``signoff/pending``).

2 Dividers
==========

1. Two toggle bits give only two held states with the output low, so div4
   could not offer four start states. A mask latch keeps ``q`` low until the
   second stage has been low once after release.
2. Code-gated preset devices next to running nodes made div4's clock-to-q
   depend on the start code by 0.9 ps. The release-gated device now sits next
   to each running node, and the spread is under 0.02 ps.
3. With one-fin release devices the mask rose after the first clock edge at
   ss, so the first edge came 7 ps late. Two-fin devices give a setup of
   -3.75 ps at ss.
4. The operating point of div4 failed at ss and -40 C because stack nodes
   between off devices carry less current than the pivot tolerance. The bench
   sets ``pivtol`` and ``pivrel``.
5. The counter flip-flop of cntfe and div678 had 34 devices, and the eleven
   of them held more than half of the transistor loop's devices. Both now use
   13-device TSPC flip-flops clocked only by ``ck4`` (cntfe 288 to 118
   devices, div678 212 to 111, the transistor loop 901 to 630). With one-fin
   devices in its second stage the cntfe flip-flop let ``qb`` dip on every
   clock edge where the stage held a 0 and took a 0, because the ``qb`` stack
   conducts until the middle node has fallen, and the count outputs moved up
   to 159 mV off their rail at tt. The second stage now pulls down through
   two fins against one in the third stage, which keeps every count output
   within 16 mV of its rail at tt and 29 mV at ss.
6. Turning off the preset gate of the div678 flip-flop coupled onto the held
   ``qb``, so the first ``div`` edge for start code 0 came 1.6 ps early at tt.
   ``hold_n`` is now made from ``hold``, so the n half of the gate turns off
   while the p half still drives ``qb``. The shift is 0.93 ps at tt (1.05 at
   ss, 0.74 at ff). The rest comes from ``qb`` riding about 20 mV above the
   supply while the counter runs, which the held state does not. A keeper
   would remove it at two devices a flip-flop and some clock-to-output speed.
   The shift is the same on every restart and lies inside the 4 ps allowed
   for the divider's first edge, so no keeper was added.

3 Retimer and trim
==================

1. A transistor-limited trim gave an ss to ff step ratio of 3.35, outside the
   2.59 that the 5.4 to 14 ps window allows. A resistor-limited ramp, with the
   switch under a tenth of the resistor, brings it to 2.37.
2. One switch per trim bit made the MSB step 1.42 times the mean, because of
   the fixed wire load on each switch node. The bank is now 31 equal units
   grouped 16, 8, 4, 2 and 1.
3. A skewed 4 to 1 sense inverter gave a 14.3 ps step at ss and -40 C. A
   balanced sense inverter fixed it, and three fins instead of one keep the
   steps within 3 % along the code.
4. The release driver was sized for a 4-fin stand-in load. In the first
   closed-loop chain run the ring's stage-1 NAND, with 58 fins of gate on
   ``rel``, coupled its swing back onto ``rel_ring`` (0.63 to 0.80 V), which
   slowed the ring by 0.4 %. The driver chain is now 3, 2, 6 and 20 fins, and
   the bench's stand-in load is the ring NAND's own input devices.

4 Bang-bang detector
====================

1. With ``d`` fed straight to the sampler, its aperture delay put the
   decision threshold 13 ps after the clock edge. Two inverters in front of
   the sampler cancel that delay and track it over the corners, which brings
   the threshold within 1.5 ps of the edge.
2. Comparing ``d`` with its own complement gave a good threshold but took
   140 ps to resolve 1 ps at ss, because both inputs fight during
   regeneration. A weak reference at half supply from two diode-connected
   devices resolves it in 49 ps.
3. Devices whose names began with P were not taken as OSDI devices. Every
   device name starts with N.

5 Clock gate and output buffer
==============================

1. The first sizing shifted the duty cycle by -0.44 % at ss, because every
   stage's pull-up was slower than its pull-down and the stages did not
   cancel. Each stage is now balanced on its own, and the shift is -0.23 to
   -0.01 % over the corners.
2. Behind the 50 um route of ``tx_route`` the transmitter pin missed the gate
   row with 40 fF at tt and ss (shortest pulse 34.18 and 11.17 %) and with 20
   fF at ss (39.23 %), and the duty row at the same three points (46.87,
   42.37 and 45.75 %), in the ``make load-report`` runs of commit bccf7f0
   (``doc/limits.rst``, section Output load). The route's 1.02 kohm with half
   its own 9.47 fF and 40 fF at the pin has an Elmore time constant of 45 ps
   (65 ps at ss, where rscale and cscale are 1.2), against a half period of
   62.5 ps. The pin therefore swings only part of the supply, and the first
   pulse after the gate opens starts from a fully discharged line. The buffer
   does not set the pulse. A deck of the route and load alone, driven by an
   ideal 8 GHz source with 10 ps edges and the ring's 49 % duty at ss (run
   once on 2026-12-22 with the route of bccf7f0, not a project bench), gave a
   first pulse of 38.98 % at tt and 24.83 % at ss with 40 fF, and 44.06 % at
   ss with 20 fF (45.25 % from exactly 50 % duty). With 40 fF it swung 0.14
   to 0.54 V at tt and 0.20 to 0.49 V at ss. The same deck kept the duty at
   47.81 to 48.62 %, so the rest of each duty miss comes from the buffer's
   unequal rise and fall, which the small swing at the pin magnifies. The
   buffer was not resized, because no driver meets the pulse row behind this
   route and a stronger pull-up would move the 10 fF rows. A repeater at the
   transmitter pin, or a route of lower resistance, is needed before the pin
   carries 40 fF, or 20 fF at ss (``ck_tx_load_20ff``, ``ck_tx_load_40ff``).
3. Behind the 10 um route of ``tx_route_short`` the pin still missed both rows
   with 40 fF at ss (shortest pulse 44.87 %, lowest duty 45.20 %), while 20 fF
   met every row at every corner, in the ``make load-report`` runs of commit
   756691f (``doc/limits.rst``, section Output load). This route adds only 244
   ohm and 2.3 fF at ss, and the buffer and the route share the miss. Single
   runs of the gate deck at its first enable step at ss, fed its 49.50 % clock
   (commit 756691f, 2026-12-22, not a project bench), gave 49.23 % shortest
   pulse and 49.25 % duty with 10 fF at the buffer output, and 47.58 and 47.64
   % with 40 fF there and no route. The output then rose in 23.2 ps and fell
   in 18.2 ps (20 to 80 %), against 7.3 and 6.1 ps with 10 fF, so the heavier
   load widens the gap between the buffer's rise and fall. Behind the 10 um
   route the same deck gave 44.87 and 46.44 %, and the pin swung only 0.03 to
   0.61 V of the 0.665 V supply. The buffer alone thus costs 1.61 % of duty at
   40 fF, more than the 1.35 % margin of the 10 fF duty row at ss. The buffer
   was not resized, for the reason given in note 2. A pin of 40 fF needs a
   repeater of its own, and a pin of 20 fF must sit no more than 10 um of
   minimum-width M4 from the buffer (``ck_tx_load_20ff``,
   ``ck_tx_load_40ff``).

6 Logic and co-simulation
=========================

1. An asynchronous load of the gear register from ``narrow_force`` left a
   flip-flop that the kit's flow could not map. The gear now follows
   ``narrow_force`` until the first clock edge.
2. The Icarus shim of ``d_cosim`` moves at most 32 bits per port and loops
   for ever on a wider one, so the co-simulation top splits ``fine`` into two
   32-bit ports.
3. ngspice rewrites ``=`` and ``,`` inside the strings of a ``.model`` line,
   so the co-simulation plusargs use colons.
4. An input that reaches ``d_cosim`` less than its delay after an output
   change is applied at the output's time, and a second output in the same
   step drops the first. With an 11 ps output advance this lost divided edges in
   lock. The closed-loop runs use no advance and fold the bridge delays into the
   model's own delays, and the top reports every such input.
5. Only one Icarus simulation can run in one ngspice process, so the logic
   and every behavioural block share one image.
6. The wide gear's first integral step of 1/16 unit wound up while the loop
   acquired a 50 ps phase step. The settling run at tt swung to -34 ps after
   the first crossing and reached the narrow gear only at cycle 187, and a
   phase-domain calculation of the same loop agreed (-29 ps, settled after
   about 140 cycles). The wide gear now takes 1/64 unit, which the same
   calculation settles within about 85 cycles with a few ps of overshoot.
7. The first settling runs preset the integral at the lock code. In the wide
   gear the element is off while the divided edge is late, so a late start
   got no proportional correction, only the slow ramp of the integral: at tt
   the error fell from 45.5 ps to 33.7 ps in 50 cycles. The integral is now
   preset half the element's weight below the lock code, where the element
   toggling with a mean of one half holds the lock frequency.

8. With the integral preset half the element below the lock code, the wide
   gear still settled too slowly for a 120-cycle settling run. At tt the
   integral sat at 13.6 units, and the wide gear rounds it to whole units, so
   after nine late decisions the code dropped from 14 to 13 units and pulled
   the phase in at 1 ps a cycle while the integral wound down one unit. The
   phase crossed zero at cycle 59 and then drifted to -14 ps (cycle trace of
   the settling run, model time), with the one-unit element unable to stop
   it, until the integral regained the next whole unit at cycle 116; the run
   was still in the wide gear at cycle 120.
   The element is about as large as the wide gear's rounding, so it has too
   little pull of its own. A short phase-domain calculation of the filter
   (a throwaway script, not kept in the project) over the tt, ss and ff ring
   fits, 45 to 55 ps start errors, 0.2 unit of preset error and 1 ps of
   detector offset gave the narrow gear by cycle 168 and 10.6 ps of hold
   error at cycle 150 with the one-unit element, against cycle 145 and 7.6 ps
   at cycle 150 (3.1 ps at cycle 180) with both elements (1.25 units). The
   wide gear now switches both elements, the preset sits half of their weight
   below the lock code, and the settling run lasts 180 reference cycles.
9. The same settling run at tt stopped at 412.5 ns with "Timestep too small"
   and a step of 1.25e-24 s, in CI and again here, at the same instant. Under
   trap ngspice's least step is 1e-11 of the largest, 1e-23 s at a 1 ps step,
   and at 412 ns one unit of the time's last digit is 5e-23 s, so a step cut
   to the least one no longer moves the time. The same deck under gear, with
   trap and a 1e-9 A current tolerance, and with trap at a 0.9 ps step all ran
   through to 486 ns with the same decisions in every cycle. The settling run,
   whose ring and dividers are behavioural, now integrates under gear. The
   runs with the ring on transistors keep trap, which its frequency needs:
   the ten-cycle run is 50 ns long, and the full lock of 50 cycles (206 ns)
   ran through under trap, but a longer full lock carries the same risk.
10. With the integral preset at the fitted lock code the settling run never
    saw the fine search's resolution of about 3 units. A phase-domain model
    of the filter (``lickstart/acquisition.py``, checked against the RTL in
    Icarus) put the narrow gear near cycle 600 with 230 ps swings for 3 units
    of preset error, because at 1/64 unit a decision the integral needs about
    190 decisions of one sign while the phase runs away.
11. Raising the wide gear's integral step alone (2 to 8/64 unit) left many
    model runs without a gear shift and hold errors up to 58 ps. A bang-bang
    loop removes a combined phase and frequency error only at its
    proportional step, 0.4 to 0.9 ps a cycle with both elements, which is too
    slow for the cold-start budget.
12. Adding fine units to the wide gear's proportional step without a phase
    of its own shifted gear at the first overshoot with the integral up to
    0.9 unit off, which the narrow gear cannot absorb. Halving the step at
    each sign change made the next swing larger (96 ps). Shifting straight
    from acquisition to the narrow gear left 10 ps that the narrow gear
    drains at 0.06 to 0.2 ps a cycle. Keeping the decision window across the
    end of acquisition shifted gear too early. The filter now opens with an
    acquisition phase (both elements plus 4 fine units on an early decision,
    12/64 unit of integral step) that ends after six sign changes, clears the
    window and hands over to the wide gear. Over 58,320 model runs the narrow
    gear came by cycle 141, and the settling run at tt from a preset 3 units
    low shifted at cycle 113 with a hold error of 1.13 ps.
13. The first phase-domain model used the previous cycle's codes for a
    divided edge that came after the reference edge, which showed as 0.1 ps
    errors after each code change in the comparison with Icarus. It now
    agrees to under 1 fs.

14. The band search's count target, the window length times the ratio, was
    held in 12 bits, so the 128-cycle window at ratio 32 (4096) wrapped to
    zero and the second fine step ran the fine code to its end. The product
    is now 14 bits wide.
15. The first band search measured the band's step again after every coarse
    move, which cost 70 reference cycles a move. A search that has moved
    keeps the step it measured at its first band.
16. Tracking a supply ramp at tt slipped at the 31 to 32 coarse carry. The
    model's step there was 65 fine units, against 32 that the search measured
    at its own band, so the integral offset after the move was 33 units off.
    The ring bench measures 26.5 units there, and the model's single bits,
    each measured from code 0, added up to carries 1.2 to 3.9 ps away from
    the ring's. A slice loads the ring through its switch, so a slower edge
    sees more of its capacitance. The model now adds each slice's load scaled
    by the period's growth to the power 0.11 to 0.12, fitted to eight carry
    codes, which brings the carries within 0.2 to 0.4 ps.
17. With the model mended the ramp still lost lock after its second move,
    with 112 and 211 ps of phase error. The search's step, from two 64-cycle
    counts, was 8 units off (48 against 40), and the acquisition's
    proportional step only acts on an early decision, so an error beyond its
    2.6 units either side is left to the integral at 12/64 unit a cycle.
    Each move now learns its band's step from the integral once the loop is
    back in the narrow gear, one for each carry length, and the acquisition
    after a move runs at twice its integral step. The ramp then held lock
    with at most 71.7 ps of phase error, about 40 ps of which is the narrow
    gear lagging the ramp.
18. With the loss-of-lock detector live after a wake and the fallback to the
    wide gear built (review rows R15 and R16), a supply step of 5 mV in lock
    kept ``locked`` high while the ring slipped cycles for as long as the
    logic bench watched, at tt and ss. The ring ran 0.65 % fast, so the phase
    swept through the detector's window in runs of about 77 decisions of
    either sign, under the 96 of a loss, while the monitor only flags 1.5 %.
    Two successive runs of 32 as a second criterion ended the holdover case's
    return in a search, because the acquisition's pull-in from the
    realignment's 640 ps gave runs of 54 and 39 decisions. Three successive
    runs of 32 then ended one of ``count_phase``'s cold starts at ff and
    ratio 24 in a search: a band move on reaching the narrow gear, with its
    step estimate well off, rang in runs of 78, 62 and 37 decisions before it
    settled. Four successive runs of 32, two beats of a slip, declare the
    loss; ``drift_tt``, moves included, had no two successive runs of 23.
19. The fallback to the wide gear after a loss in phase recovered a 0.2 mV
    supply step without a search at tt and ss, but not 0.5 mV: the wide
    gear slews its integral 2/64 unit a cycle, and the 2.7 fine units of a
    0.5 mV step at tt took more than the 96 decisions of the second loss.
    Falling back into the acquisition instead (integral 12/64 unit a cycle,
    5.25 units of proportional step; tried in a build before note 18, not
    kept, since the review asked for the wide gear) recovered 0.5 mV at tt and ss and 1 mV
    at ss without a search, with up to 190, 181 and 462 ps of phase error and
    lock again after 250, 218 and 336 cycles; 1 mV at tt still searched.
20. The case that restarts at coarse code 127 with the ring 2 fine units past
    the bank's end searched again as planned, but the search ended at code
    127 with 56 units, 10 units short of the ring's need: its fine estimate
    scales the count's error by the fine unit fitted at the middle codes,
    and at code 127 a unit is a smaller share of the period. The cold
    start's acquisition then sat at the integral's clamp with the gate
    closed, no ``locked`` and no ``alarm``. The clamp exit now serves the
    cold start's acquisition too, and with no move left it sets ``alarm``.
21. After holdover ``REALIGN`` released the dividers with the restart's
    presets while the ring ran on. A restart's first ring edge comes a trim
    delay and the ring's start delay after the release, so the first divided
    edge returned -257.8 ps from the reference at tt and ratio 32 around the
    model (the ``holdover`` case on the sequencer of commit 1db2882, two ring
    periods), and the acquisition took 196 cycles to relock. ``REALIGN`` now
    finds the count by trial releases of the dividers alone. Around the model
    (logic bench at commit 886a07e, ``doc/logic.rst`` section 10.1) the first
    error after the return is -2.2 to -123.5 ps over the three ratios and
    corners, within one ring period as the method gives. It is where the
    reference falls within a ring period, so it can take any value in it (at
    ss and ratio 32 the trial one ring edge later came about 1.5 ps late).
    The wide gear then relocked in 35 to 229 cycles, the longest from errors
    of 90 to 124 ps. A variant of commit 9e16361 whose trials ended in the
    acquisition, run on the same holdover cases and not committed, relocked
    in 82 to 142 cycles. The wide gear was kept, because it relocks small
    errors sooner and does not swing the output by the acquisition's four
    fine units.
22. ``STANDBY`` held the ring with ``clr`` low, so each cntfe stage kept its
    state only on its precharge node while ``ck4`` rested. ``clr`` now rises
    with ``run_ring``'s fall in ``STANDBY`` and falls with its rise in
    ``WAKE``.
23. With the loss-of-lock detector live in every ``ACQUIRE`` after a wake or
    a return (note 18), ``REALIGN``'s entry into the wide gear lost the
    holdover cases at ss and ratio 28 and at ff and ratio 32 (logic bench of
    the merged sequencer, around the model): their first errors after the
    return were -120.2 and -102.8 ps, almost a ring period, and the wide
    gear's pull-in from there gave runs of same-sign decisions that declared
    a loss in phase, so the sequencer searched with the gate closed.
    ``REALIGN`` now always hands over to the acquisition, whose proportional
    step pulls in a ring period in fewer decisions; every holdover case then
    relocked with the gate open.
24. The band search's correction function read its gain as a module signal
    from a continuous assignment, and Icarus evaluates such an assignment
    again only when one of the function's arguments changes. After ``sel``
    moved to ratio 28, a first fine count with an error of exactly zero left
    ``first_units`` unknown, so the cold start at ss and ratio 28 ran its
    presets, trims and first acquisition on an unknown integral. The logic
    bench did not see it, because the harness counted only the ones of
    ``fine``. The gain is now an argument of the function, and the harness
    records the integral, whose unknown value fails the case.
25. With the holdover detector armed through ``REALIGN`` (review row R25), a
    second gap that starts while ``holdover`` is still high from the first
    raises no new event, so the trials would run on across it. ``REALIGN``
    now holds its trials, with the dividers running, until ``holdover`` has
    fallen, and a new rise starts them over. The wait lengthened ``REALIGN``
    from 10 to 18 cycles to 23 to 28 around the model, and ``holdover_ss_32``
    then returned at -126.2 ps, past its ring period of 125 ps. The trials
    judge the edge against the detector's threshold (-1.51 ps at ss), so the
    edge lies within one ring period before the threshold, not before the
    reference. The holdover cases now judge the first error from the
    threshold.
26. The fallback into the acquisition of note 19, now built (review row
    R26), gave the same figures as the trial build: 0.5 mV at tt and ss and
    1 mV at ss recovered without a search, with 190, 181 and 462 ps of phase
    error and lock again after 250, 218 and 336 cycles. 1 mV at tt still
    searched. Its first loss came 99 cycles after the step, when the phase
    had run far from the reference, and the acquisition's pull-in declared
    the second loss 181 cycles later. It stays a listed miss
    (``logic_supply_step``), as does 5 mV, which slips cycles.
27. The logic bench's ``supply_tt_1mv`` steps the supply 100 cycles after
    lock and ended in a search, while the first recovery search of
    ``make limits``, which stepped once right after 64 cycles of settled
    tracking, recovered 1.0 mV at tt and ratio 32. Stepped at 16 instants 4
    cycles apart (a one-off run of the limits harness on the merged logic of
    947a8d8, not kept), 1.0 mV searched at 5 of them and 0.9 mV recovered at
    every one, so where the step falls in the narrow gear's limit cycle
    decides whether the fallback's acquisition declares a second loss. The
    recovery search now applies each step at seven instants 0 to 42 cycles
    after tracking settled and counts it as recovered only if every one
    recovers, which gave 0.97 mV at tt (``doc/limits.rst`` section 3.2). The
    restart after standby showed no such dependence in the same kind of run,
    its error the same to 0.01 ps at seven instants 7 cycles apart.
28. The cold start around the model fitted at tt and 0.6858 V (14.2 mV low)
    ended in ``alarm`` at ratio 24. The band step is the difference of two
    64-cycle counts, and at ratio 24 with ``fine_gain`` at its reset value
    one ck4 edge there stands for 10.75 fine units. At the 63 to 64 carry,
    where the model's step is 18.8 units, the search read 11. Its second
    count at coarse 63 put the lock code 27 units above the middle, past
    the bank's margin, and the move by measured bands took the code two
    bands up to 65, where no fine code reaches 6.0 GHz, so the search ended
    in ``alarm``. One band would have served (64 at 40 units). The same
    model 1.1 mV lower locked at coarse 63. The logic is not changed here.
    A step read from a longer count, or a move that checks the band it
    reaches before a second, would avoid it (note 30).
29. The request cases, run at ss and ff as well as tt (tree of 046c874 with
    the cases extended), failed nine checks. At ff and ratio 32 a cold start
    under standby ended its refinement with the integral at 57 units, in the
    upper tracking margin, and rested. The narrow gear's first cycle after
    the wake then moved the band, within the restart's compared edges, and
    the restart row gave 43.9 ps. Moving the band at the end of the
    refinement with the ring held, offset by the search's step of 32 units
    against the 37 that the loop later learned, gave 27.8 ps and lock only
    113 cycles after the wake. The sequencer now resumes such a cold start
    with the gate closed and ``locked`` low, takes the move, and rests when
    the narrow gear returns: 4.6 ps, as a restart from lock at ff. The alarm
    case's ring at twice the frequency still reached 8.0 GHz at ss, so it set
    no alarm, and the band step case compared the register with the search's
    step where a tracking move had learned another; both cases are mended.
    A 5 mV step at ff searched, as at tt and ss (listed miss).
30. A cold start at tt and ratio 28 ended in ``alarm`` with the ring 0.66 to
    0.78 % fast, and ``make search-sweep`` on the search of 2ca3d8a failed 11
    of 1089 cold starts at every corner (model). The band step was the
    difference of two 64-cycle counts, so one ck4 edge (10 to 15 fine units)
    decided it, and ``fine_gain`` was scaled by 32/ratio where the units of an
    edge grow nearly as its square, 12 % short at ratio 28 and 25 % at 24. A
    move by the nearest number of such steps went two bands where one served,
    and a result near an end after it set ``alarm`` (note 28). Moves
    of one band judged on 64-cycle counts locked every start of the sweep,
    but at ss and ff in steps of 0.0001 they left three starts in margins
    with steps read up to 58 % high, and the tracking move after lock then
    cycled between two bands. The search now takes the step between two
    128-cycle counts at neighbouring codes, and the code nearer the middle of
    the two (``doc/logic.rst`` section 4). Its step error fell from 4 to 8
    units rms, 10 high at ss, to 2 to 5.5 with no bias. Every start of the
    sweep locks at fc2d780 and at b2867a6, whose band count no longer
    toggles the coarse code for one cycle (``doc/runs/search_sweep.txt``).
    So did every start of a one-off run of the same driver at fc2d780 at ss
    and ff in steps of 0.0001, one of them (ss, ratio 32, 1.0025) reaching
    ``locked`` after 4.08 us behind a tracking move from a lock code at the
    margin.
31. A build of the new search held its fine estimates in 9 bits, so a ring
    2.5 times too fast, as in the standby alarm cases, gave an error of 131
    ck4 edges that wrapped to 56 units, and those cases locked at coarse 127
    instead of ending in ``alarm``. Every correction now saturates at 255
    units, and the estimates are 11 bits wide.
32. With the ring's white period jitter drawn every reference cycle from the
    ISF estimate (322, 436 and 606 fs at ff, tt and ss), 20 records of 2000
    cycles in lock at each corner left ``LOCKED`` once at ff, twice at tt
    and once at ss (``noise_lock``). The narrow gear's quarter element moves
    the phase 0.22 ps a cycle at ff, less than the ring's own random walk,
    and its loop peaks near 3 MHz, so the noise swung the phase a few ps in
    four runs of 35 to 42 decisions, which the four-run slip test took for a
    slip. In lock the monitor's windows now keep their running count of ck4
    edges, and a count four edges off, a phase moved over three ck4 periods,
    is the loss instead: no exit in any record, and slips of 0.55 to 1.5 %
    are caught in 62 to 126 cycles (``slip_steps``; before, 186 at 1 % and at
    ff none at 0.55 % within 200). A first version fell back into the
    acquisition on that count, and a ring 1.5 % fast then stayed in
    ``ACQUIRE`` for good at tt and ss, slipping in runs of 31 and 32 that the
    four-run test there does not see; the count's loss now searches at once,
    as a window 1.5 % off does (``logic_acquire_slip``).
33. The sequencer moved the band whenever the integral lay in a tracking
    margin (under 8 or from 56 units), without looking at where the move
    would land. Where a step exceeds 48 units the margins of two bands
    overlap, and a lock code in both moved the band to and fro. Around the
    ss fit with coarse 36 to 37 a step of 56.5 units, as the ring gave slow
    and cold at 9754d6a, 20 of 28 cold starts over the ring scales that put
    the lock code in both margins ended with neither lock nor alarm, and a
    drift through them in lock made 74 moves and a search; at 49.0 units
    (ss) 1 of 10 starts failed and the drift made 6 moves. A tracking move
    now waits until the integral offset by the step lands 2 units clear of
    the new band's other margin, or the integral reaches the bank's last
    unit. A move back across the same carry takes the step the move has just
    measured, and a move whose acquisition meets the clamp on the side it
    came from moves back only after 16 cycles there, keeping the distance to
    that clamp as the carry's step. Attempts: a guard of 8 units moved every
    first move at ss to the bank's last unit and still missed a start whose
    step the search read 11 units low; with no guard a learned step half a
    unit short moved the band back at once at 49.0 units; with no wait at
    the clamp the acquisition's swing past a lock code 6.5 units from the
    end moved the band back and cycled at 56.5. Now every start and both
    drifts pass but one start at 56.5, whose search read a step of 66 units
    and took the band's end (``logic_search_bank_end``).


7 Testbenches
=============

1. The reference buffer's bench failed at the ss crossing at -40 C: gmin and
   source stepping failed, then "Timestep too small" on ``ref_in``. The bench
   loads the buffer with the retimer, whose flip-flops can settle in either
   state, and at slow and cold the operating point needs more than ngspice's
   default 100 iterations. The bench now sets ``itl1=1000``, as the retimer
   benches do, and runs there.
2. The div4 bench failed in the same way at the ss crossing at 0.665 V and
   -40 C, for start code 3 at 8 GHz, with "Timestep too small" on ``ck`` at
   the initial time point. It now sets ``itl1=1000`` as well.
3. At ff with the passives 20 % high the reference buffer's bench failed at
   its operating point again, with ``itl1=1000`` set. With KLU, as the loop and
   duty decks use, it solves at every corner and crossing.

4. The logic bench entered holdover in lock with the reference present. The
   harness scheduled each divided edge's fall after its own slot had been
   driven, so the fall came a slot late, the divided clock stayed high for a
   whole cycle and the toggle that it samples seemed to stand still. Falls are
   now driven in the slot that holds them.
5. In the signoff run of 94a005c the ring bench ran out of its 30 minutes at
   every corner. Its releases run one after another at the lower priority,
   and the model bench now starts two ISF runs side by side, so beside the
   three loop benches and three model benches the load stood at 11 to 14 on
   8 cores and the ring's 22nd release ended 29 minutes in. The ring
   bench's time-out is now 60 minutes.
6. The first form of the logic case ``recalibrate_moving`` pulsed
   ``recalibrate`` with ``manual`` clear, and a sequencer whose
   ``recalibrate`` left the move's flags set passed it, because the cold
   start's own first narrow gear clears a move before any narrow gear that
   learns a step. A manual restart from the codes read during the move then
   lost lock in the wide gear and searched, because the units read in the
   acquisition lay several units from the ring's need. The case now writes
   the units that the model's ring needs at the new band, and the same
   faulty sequencer learned a step of 39 units there and failed it.
7. The first self-test cases of the logic bench failed two checks that
   were wrong, not the logic. ``selftest_tt_32`` found a window end inside
   the test, because the normal window in progress may still end on the
   edge that takes the request, and the check now starts an edge later
   (``doc/logic.rst`` section 7.1 gives the timing). ``selftest_holdover_break``
   waited for ``locked`` straight after the gap, which returned at once,
   because the sequencer sees a missing reference only when it comes back.
   The case now waits for ``locked`` to fall first. In the monitor
   testbench a count of window ends on the falling edge raced the loop that
   reads it there and counted the judging window too early or not at all,
   so the case checks ``window_end`` in each cycle it reads instead.

8 Loop bench
============

1. The first loop bench run with the accepted-point cost failed after both
   simulations. In the transistor log ngspice printed 46,692 time points,
   46,690 accepted and none rejected, because with XSPICE events it counts a
   few points that are neither. The cost check now requires only that the
   accepted and rejected points do not exceed the total.
2. Reading the phase straight across the ring edges on both sides of a code
   change spreads the step over two windows, and on a synthetic ring this
   read ``kprop0`` 4.5 % low. The element fit now counts whole ring cycles
   inside each window.
3. The transistor run spends its first three cycles at the whole unit code,
   because the filter's first update comes on the third edge and its cleared
   sigma-delta cannot carry then. At tt that drift was -0.98 ps a cycle, and
   the element switched only once in ten cycles. The first comparison is now
   aimed past the held cycles, so that the phase crosses zero inside the run.
4. In the first loop bench run at ss on the re-sized ring the element never
   switched in the transistor run, so its phase response could not be judged
   and the bench failed. The run started 0.75 ps early, drifted to -1.4 ps and
   stayed on the late side of the detector's threshold for all ten cycles,
   because the narrow gear pulls the phase in at only 0.2 to 0.4 ps a cycle
   and the 13 ps trim step at ss cannot place the start closer. The
   transistor run's reference now moves 12 ps late at the fourth compared
   edge and 24 ps early at the seventh, so the phase error lies on both sides
   of any threshold within about 10 ps of the start. The cycles across a move
   are left out of the phase-response fit.
5. The same run showed the element acting 1.77 times as strongly as the
   element run had fitted it (0.62 against 0.35 ps a cycle at ss). The
   transistor run also showed the ring speeding up by 0.44, 0.12 and 0.06 ps a
   cycle over its first three cycles, so the ring settles for about three
   reference cycles after its release, by about 0.9 MHz at first, as much as
   the quarter element. The element run stepped its states from the first
   cycle after the release, inside that settling. The elements now come from
   two element runs side by side, each holding both elements off for three
   cycles before its judged states (1, 0, 1 and 2, 0, 3). At ss the driven
   fit moved from -0.70 to -0.88 MHz for the quarter element, against
   -0.85 MHz from the ring bench's static releases.
6. The model's ring ran 0.1 % fast against the loop's own chain at tt
   (124.41 against 124.54 ps at coarse 33 and fine 32), which is about four
   fine units and 4 ps of drift a reference cycle. The bank model put the
   code 0.03 ps below the ring bench's release, and the chain's ring ran
   0.1 ps slower than the release, which has lighter loads and is read over
   its first 12 periods. The same offset had left the logic's lock code 3.7
   units from the transistor lock code at ss. blockfit now scales every ring
   period of the model's record by one factor, so that the chosen code at
   fine 32 runs at the chain's settled period. A base period and its loads
   scaled alike scale every period, so the factor serves every code.
7. The chain at tt (coarse 33, fine 32) ran at a settled period of
   124.517 ps with a 0.5 ps largest step, 124.536 ps with 1 ps and
   124.620 ps with 2 ps, so 2 ps is 0.068 % slower than 1 ps, and its first
   divided edge came 3.0 ps later after 33 ring periods. 1 ps took 270 s of
   analysis and 2 ps 159 s for the same 13.5 ns. The transistor run and the
   chain that anchors the model now take 2 ps, the same step, so the loop
   and its model share the same numerical ring.
8. At 2 ps the Icarus shim of ``d_cosim`` printed "time reversal" three
   times in the first five running cycles of a trial run at tt, each within
   a picosecond of an output event of the logic (0.76, 0.11 and 0.98 ps
   back). ngspice had rejected a time point after the shim advanced to it,
   and the shim, which cannot step back, applies the next inputs at its own
   later time. The same deck at 1 ps printed none, but took 1.7 times as
   long. The loop bench now counts the reversals of its runs, prints them,
   and fails on one of a whole step or more, because a smaller one moves a
   digital event by less than the step.
9. The register master of the first transistor run wrote its first register
   on a falling edge at time zero, when the bridged reference left its
   unknown start, so every write came one edge early and the ring was
   released on reference edge 7, while the reference step was placed for a
   release on edge 8. The master now acts only after the first rising edge.
10. The same run stopped at once, because the master's end condition
    compared its count (-1 before the release) with an unsigned register
    field, and -1 read as the largest number. The count is now compared as
    a signed integer after a check that the release was seen.
11. The retimer's release flip-flop comes out of the operating point with
    ``rel_ring`` high, and the first reference edge lowers it 0.63 ns in, so
    the ring runs for half a nanosecond before it is held. The judging code
    took that fall for the standby hold, and now looks for the hold only
    after the first release.
12. The block fits' ring releases were tried at the loop's 2 ps step at tt
    (coarse 33, with a measure of the window in attoseconds, since six
    printed digits hold only 0.15 fs of a period). Against 1 ps the periods
    grew by 0.155 % at code 0 and by 0.065 to 0.068 % near the code, the
    fine unit moved by -0.10 % and the bits by at most 0.12 %, but the
    quarter element shrank by 1.97 % and the unit element by 5.99 %, where
    1 ps stands within 1.4 and 0.7 % of 0.5 ps. The bank's releases now run
    at 2 ps, which cut the model bench at ss from 16.6 to 10.0 minutes
    together with its new order of runs, and the element releases stay at
    1 ps. The transistor run's own elements act at 2 ps, so part of its
    step comparison with the model is this step error.
13. The first whole transistor run at tt took a 15 ps reference step in the
    wide gear. The model's own loop from the same start followed it within
    0.2 ps a cycle, but the transistor ring ran 6 fs a period (0.005 %, a
    fifth of a fine unit) slower than the model at 44 units, which made the
    largest difference of the two corrections 19.5 % of the model's. The
    chain, which anchors the model, held its code lines without the logic's
    2 fF route, and with them it ran 124.987 ps at coarse 33 and fine 44
    against 124.978 ps without, and 124.986 ps in the loop. The chain now
    carries the route on every code line. The coupling of the ring through
    the switch gates onto lines that only the 1 kohm drive holds is what
    the route changes.
14. The same run never reached the narrow gear in the 64 compared edges it
    had. The wide gear slewed at 0.6 to 0.8 ps a cycle for 22 edges, and
    while it did, its integral crossed into the next unit count, so the
    error overshot to 5.6 ps and came back over another 20 edges, always on
    one side, without the two sign changes in 16 decisions that shift the
    gear. The model's own loop did the same. The wide gear's integral
    reaches the ring only in whole units, so a step of 10 to 20 ps takes 20
    to 60 reference cycles to the narrow gear, against the 10 to 15 cycles
    first planned, and which one depends on the first comparison and on
    where the lock code sits in its unit. The transistor run now moves its
    reference by the one of 10 to 20 ps, earlier or later, after which the
    model's own loop, from the manual start's codes and its own first
    comparison, reaches the narrow gear soonest with a correction of at
    least 8 ps. At tt that was 16 ps earlier, and the model put the narrow
    gear 37 compared edges after the release and the transistors 38.

15. The signoff run of 21a88db compared the two corrections within
    16.27 % at tt but 30.68 % at ss and 30.33 % at ff, over the row's 20 %.
    A third attempt anchored the model's ring at the lock code's whole
    units instead of fine 32 and timed the chain's period over cycles 2 to
    4 after a release on edge 8. In a loop bench run at ss outside signoff
    it gave 45.92 %, so it was reverted. That run's trace shows the cause:
    the transistors' detector decided late down to a measured error of
    about -3.2 ps (late at -2.94 ps, early at -3.82 ps on the way down,
    early at -3.39 ps and late at -2.61 ps on the way back), while the
    bbpd bench's fit puts the offset at -1.51 ps. The model's loop therefore
    read the error of -2.13 ps before the 10 ps step as early, counted one
    sign change more and shifted to the narrow gear on compared edge 14, the
    transistors on edge 21, and between them the model's error kept falling
    while the transistors' came back. The bbpd bench drives ``d`` from
    ``bbpd_drv`` into 1.2 fF, the loop from div678's output stage into the
    detector, the logic's pin and 2 fF of route, so the two edges differ in
    slope. The signoff runs' traces show a second cause: after the step,
    with both elements held on or off in the wide gear, the transistors
    slewed 1.9 ps a cycle at ss and 0.8 at ff against the model's 1.35 and
    0.6, while at tt both slewed 0.4 ps a cycle; what makes the elements
    act more strongly on transistors at ss and ff is not found yet. The row
    stays open in ``signoff/pending``. The detector's offset fitted with the
    loop's own ``d`` driver and load, and the elements' step measured in a
    ring that runs in the wide gear, are the next steps.
16. The band move across the 63 to 64 carry (review row R20) was first
    planned from the model fitted at tt and 0.6847 V. Its bank put coarse
    63 at a lock code of 50.3 units, but the ring's own releases at fine 0,
    32 and 64, scaled to the chain as the model is, put it at 54.7, and
    both put coarse 64 at 31.8. The model's carries are fitted within
    0.29 ps over eight codes (note 16 of the logic section), and at code 63
    it runs 0.14 ps slow, so its step at this carry is 18.6 units against
    23.0. A manual start written from the model would have been 4 units
    off, and the wide gear slews only 2/64 unit a cycle. Around the model,
    a start written 1.3 units above the lock code had not reached the
    narrow gear after 112 cycles. The band-move bench now takes both lock
    codes and the written band step from the releases, and scales the
    model's ring around the logic so that its lock code at 63 meets theirs.
17. A sequencer move out of ``LOCKED`` needs the narrow gear reached with
    its integral under the margin of 56 units and a lock code above it.
    Around the model, with the unit count written about a unit under the
    lock code, that held for lock codes 56.0 to 56.3 units (55.85 to 56.15
    as narrow-gear integrals). A higher one moved on as the narrow gear
    arrived, which the sequencer allows, and ``locked`` never rose. The
    ring's releases move that lock code by 7.4 units a millivolt of supply
    there. A first transistor run at 0.6847 V from 54 units locked at coarse
    63 with a mean narrow integral of 54.76 units, 0.02 above the releases'
    lock code, and did not move in 111 compared edges (53 minutes). The
    move's run takes 0.68488 V, 0.18 mV higher, where its own releases give
    56.01 units. It locked with a mean narrow integral of 55.95 units and
    moved out of ``LOCKED`` after 7 locked edges.
18. At ff the settling run stopped with "Timestep too small" at 408.5 ns
    with ``ring_wire`` = 1 and at 396.5 ns with 2, at the bench's 2 ps
    largest step under gear, and at 704.5 ns in a run of the bench at 1.9 ps
    with ``ring_wire`` = 2 (``python3 -m lickstart.loop --corner ff --at
    ring_wire=2 --step 1.9e-12``). The transistor runs went through, as did
    the settling runs at tt and ss, and the signoff run of 3768344 ran the
    settling run at ff through. It is the trap of logic and co-simulation
    note 9: once an event forces the least step, 1e-11 of the largest, the
    time no longer moves that late in the run. signoff gives the loop rows
    no figure at any corner when one corner's run fails, so the wire report
    runs the loop bench a corner at a time. Note 20 gives the repair.
19. With ``ring_wire`` = 2 two rows missed at tt that hold there at 1: the
    wide gear's bandwidth (28.05 MHz against 21.55) and the model's agreement
    with the transistors (32.23 % against 16.27). The doubled load moved the
    tt lock to coarse 26 at 24.47 fine units, and over one unit of lock code
    places the wide gear gives 19.5 to 29.6 MHz (``python3 -m
    lickstart.position`` on the model bench's run), the spread that already
    fails the row at ff. After the 14 ps step the model's loop reached the
    narrow gear on compared edge 23 and the transistors on edge 26, the
    mechanism of note 15. Both cases stand in ``signoff/pending`` beside the
    rows' own entries.
20. The stop of note 18 is not the float resolution of the time alone. On
    the settling deck of ff with ``ring_wire`` = 2 (fits of 2026-12-23) it
    came at 336.5 ns at every trial at the 2 ps largest step: with
    breakpoints closer than 10 fs merged (``minbreak``), with ``itl4`` at
    100, and with the detector's decision bridged 5 ps late instead of 1 ps.
    Each stop, here and in note 18, came about 36 ps after a reference edge,
    where the detector resolves. The same deck ran through at 1.5 ps in 614 s
    and at 1 ps in 921 s of analysis. The settling run is now repeated at
    1.5 and then 1 ps after such a stop, the stopped run's log kept beside
    it, and the step it ran at and the stops before it are printed
    (``settle_step_ps``, ``settle_stops``). A run that stops at all three
    steps fails the bench. ``make wire-loop-ff`` of dc47ee1 (ff, ``ring_wire``
    = 2, 2026-12-23) stopped once at 396.5 ns at 2 ps, ran through at 1.5 ps
    in 9.3 minutes, and gave every loop row at ff.

9 Frequency monitor
===================

1. ``lickstart_edges`` raised ``valid`` after the third reference rise after
   reset, when ``edges`` was the first sampled index less the reset value of
   the last one, not a difference of two samples. In Icarus a counter started
   three states from zero gave 9 edges at 2.0 GHz there, against 8. The
   monitor starts its count one rise after ``valid``, so it dropped that value
   and no window was wrong, but any other reader of ``edges`` would have taken
   it. ``valid`` now rises after the fourth rise, and the monitor's first
   result after the 37th in place of the 36th.
2. The monitor bench at 50 steps a cycle of its fastest clock (a 9.8 ps
   largest step, ``ck4`` at 2.04 GHz) stopped with "Timestep too small" at a
   step of 1.2e-23 s, an eighth of ngspice's least step there, 4 to 22 ps
   after the end of a ``ck4`` edge: in every run at ff, within the first
   22 ns under trap and the first 3 ns under gear, and in the +2 % run at tt
   under trap at 68.75 ns. The ff deck without the logic failed in the same
   way, and ngspice then named node ``ck4``. A 1 ohm drive in place of
   100 ohm, 5 fF on ``ck4``, KLU, a 1e-9 A current tolerance and 100
   iterations a time point all failed at ff too. Without the logic, 25 ps
   ``ck4`` edges and a 1e-4 relative tolerance each ran through the 12 ns
   tried, but with the logic in, the tighter tolerance lost the operating
   point at ff. The bench now takes 100 steps a cycle (4.9 ps) under trap,
   and all nine runs of the three corners ran through.
3. The self-test run of the monitor bench first brought the errors of the
   31 and 33-cycle windows out of the co-simulation through 20 more
   dac_bridges (a 45-bit output vector). At tt it stopped advancing at
   144.05 ns, just before the reference rise that ends the 31-cycle window,
   where the first of those outputs changes: ngspice ran on at full load
   with no progress for three minutes, at the 4.9 ps step and at 2.45 ps.
   The same deck without the two buses ran through in 165 s of analysis.
   The errors now go to the co-simulation's cycle trace, which the driver
   reads, and only ``busy``, ``pass`` and ``fail`` leave through bridges.
   A ``.control`` block with ``run`` and ``rusage all``, added for the run's
   cost, made the batch run simulate the deck twice, and the measures of
   the second pass, with the logic's own time already at the end, read
   ``done`` low. The deck now sets ``.option acct`` instead.


10 Restart bench
================

1. At tt and ratio 24 the logic locked on coarse code 66 around the model
   and moved to 67 within the next 64 reference cycles, because its fine
   code lay within 8 units of the bank's end. The codes read at lock were
   then not those of the restart, and the case stopped on its own check. The
   case now reads the codes only once a whole hold of 64 cycles has stayed
   in the narrow gear on one coarse code.
2. cocotb's runner gives the test process the caller's ``sys.path`` as
   ``PYTHONPATH``, so a caller started with ``python3 -c`` (whose path begins
   with an empty entry) left the test unable to import ``lickstart`` from the
   run folder. The bench is started as a module (``python3 -m``), whose path
   holds the checkout.
3. At ss the logic around the model locks at 51.9 fine units, while the
   transistor fit's lock code, scaled by the running chain, is 48.2. Running
   the transistor restart at the logic's code would add a drift of about
   3.7 ps a reference cycle, which is a model error and not a restart
   error, so the transistor run keeps the transistor lock code.
4. At ratios 24 and 28 the logic picks a div678 start of 5 or 6 around the
   model (5 at ratio 24 at tt, ss and ff), but div678 skips the states that
   its modulus leaves out when it is held with its top bit set (section 6 of
   the block description). A start of 5 gives the first ``div`` rise on
   ``ck4`` edge 4 at modulus 6, two edges (1.33 ns at 6.0 GHz) before the
   edge 6 that the model's divider counts. The model's ``release_dividers``
   and the sequencer's ``presets_for`` both take the start as the edge
   count less one. The bench's run at ratio 24 showed it at ss: the logic's
   restart (trim 9, starts 1 and 5) gave a first error of -1324.9 ps on
   transistors, against -7.7 ps predicted by the model, and the figure was
   1317.5 ps. The loop fit's own presets now
   follow the block's table (``fits.presets_for`` and
   ``fits.first_quarter``), and so do the model's divider and the
   sequencer's ``presets_for`` (commit 8da6ad8). Around the model the
   logic bench's restarts after standby at ratios 24 and 28 stay within
   8.2 ps from the eighth compared edge at tt, ss and ff (``doc/logic.rst``
   section 10.1).
5. The restart run keeps the loop bench's transistor step, 1 ps under trap,
   and was not run again at a finer step. At 1 ps the ring ran 0.016 % slow
   against 0.5 ps (the loop bench's measurement). Over the 29 ring periods
   from a release to the first divided edge that moves the edge by about
   0.6 ps, and the transistor fit takes the same slowing into its lock code,
   since its chain run uses the same step.
6. At ff and ratio 24 the logic chose coarse code 102 around the model,
   while the transistor fit chose 104, so the bench stopped before its
   transistor run. Near these codes the model's ring runs about 0.9 % slow
   against the ring releases at fine 32 (5.978 against 6.030 GHz at code
   103), because its bank is fitted from the single bits and the carries at
   fine 0, with the fine step taken at the 8.0 GHz code (61 at ff). The model
   bench is to fit the bank near the code of each ratio.
7. The first ``make ratios`` (commit c2a823b, the sequencer before the
   review's repairs R15 to R22, block fits at the 8.0 GHz code) started its
   six transistor runs from codes that the logic chose around a model fitted
   away from their bands. At tt and ratio 24 the wide gear was still slewing
   its integral 2/64 unit a cycle at compared edge 77 (3264 written, 3380
   reached), and at tt and ratio 28 and ff and ratio 24 the loop had not
   locked by edge 73 either, and those three runs were stopped unlocked at
   edges 73 to 79 of their 110, to free the cores for the second run. At ss and ratio 28 the calibration around that model ended in
   ``ACQUIRE``. At ff and ratio 28 the narrow gear and ``locked`` came on
   edge 14 from the start transient's sign changes while the ring ran
   0.15 % fast (model 30.6 units), so the phase ran off 6 ps a cycle before
   and after the restart and the restart read 46.4 ps against a locked
   value that was not settled; the loss-of-lock detector, since live in
   every ``ACQUIRE`` and in ``LOCKED``, now ends such a lock. At ss and ratio
   24 the restart held 5.94 ps (the loop bench at ss and ratio 24 gave the
   same figure from the same codes). The block fits now search the coarse
   code at the ratio's frequency and fit the elements and the chain there,
   and ``make ratios`` allows 160 reference edges.
8. In the second ``make ratios`` (commit afe240f, ``doc/runs/restart_ratios.txt``)
   the model's lock code came within 0.2 to 0.6 units of the transistors'
   at every ratio and corner that ran, and the restarts held 1.90, 2.54 and
   0.51 ps at ratio 24 (tt, ss, ff) and 2.91 and 3.69 ps at ratio 28 (tt,
   ss) from the eighth compared edge. At ss the wide gear after the manual
   start cycled in runs of 4 to 11 decisions of one sign, so the two sign
   changes of the gear shift fell inside its window only at compared edges
   35 and 33 (ratios 24 and 28). At ff and ratio 28 ngspice stopped at
   196.5 ns with "Timestep too small" under trap, with singular-matrix
   warnings on the coarse bank's switched-off nodes, while the wide gear was
   still slewing its integral at compared edge 41; that run is to be
   repeated at a finer step or under gear integration.
9. The third run at ff and ratio 28 (``python3 -m lickstart.ratios --corner
   ff --ratio 28 --step 1``, commit ae37edb, ``doc/runs/restart_ratios_ff28.txt``)
   took a largest step of 1 ps in the block fits' chain and in the
   transistor run alike, so that the model stays anchored to the same
   numerical ring. It ran to its end: lock, standby and restart, no count
   error and no time reversal of the ``d_cosim`` shim, with the restart
   within 1.19 ps of the locked value from the eighth compared edge, in
   46.6 minutes (43.0 of them the transistor run, 13.9 us a transistor and
   step on this machine). The run at 2 ps was not repeated, so the cause of
   its stop is not known beyond its singular-matrix warnings.

11 Loop noise model
===================

1. The first nonlinear run of ``lickstart/phasenoise.py`` applied each
   decision four edges after it was made, not two, because its list of
   decisions began with two placeholders while it was indexed by edge. Its
   limit cycle at tt was 2.4 times the one at the right latency, and its
   time-domain σ was up to 59 % above the linear model's. These runs and
   those of items 2 to 4 used the block fits of ``tests/cases`` with trial
   noise figures (the ring at -88 dBc/Hz at 1 MHz with a 2 MHz flicker
   corner, refbuf 0.1 ps and the detector 0.2 ps). The list now starts
   empty, and a test requires the noiseless proportional loop to cycle with
   half-periods of 2 × 2 + 1 decisions and five element steps peak to peak.
2. The synthesised ring wander started at the run's first edge 243 ps away
   from zero, so the narrow gear slewed for about 4000 edges and the
   time-domain σ at ff read 18.9 ps. The wander is now taken from zero at the
   first edge, where the run starts in lock.
3. The wide gear's rounding was first modelled as white quantisation of the
   period. The time-domain σ was then 44 to 50 % above the linear one,
   because a rounded integral leaves a frequency error of up to half a unit
   (0.5 ps a reference cycle at tt) that the elements must carry for many
   cycles. The fine bank and the limit cycle now come from noiseless runs of
   the quantised and the unquantised loop, and the two σ agree within 6 %.
4. Without the sign's own error (sgn(x) - K x, variance 1 - 2/π) the linear
   jitter was 19 % below the time-domain run's in a case dominated by the
   detector's noise. It is now a source that enters through H, and the two
   agree within 3 %.
5. ``pytest.approx`` allows an absolute error of 1e-12 by default, so a
   comparison of figures in seconds passed whatever their values. Every
   comparison in ``tests/test_phasenoise.py`` sets ``abs=0``, and
   ``tests/test_measure.py`` compares jitter in ps.
6. The signoff run of 21a88db gave the wide gear 29.04 MHz at ff, over
   the limit of 25 MHz, where the run of ebeb47c had given 20.90 MHz. The
   block fits had hardly moved, but the wide gear's lock code now fell at
   19.05 fine units, within a twentieth of a whole unit. The wide gear
   rounds its integral to whole units, so there the fine bank rests on one
   code, only the elements' limit cycle and the random sources remain, σ at
   the detector falls from about 2.2 to 1.5 ps, and the detector's
   linearised gain rises with it. ``python3 -m lickstart.position`` (model
   runs on the model bench's run folders of that signoff run) moves the
   lock code over one whole unit: the wide gear spans 18.9 to 29.7 MHz at
   ff, 19.2 to 28.7 at ss and 19.6 to 28.6 at tt, over 25 MHz within about
   0.15 unit of a whole code at every corner, while the narrow gear, whose
   sigma-delta dithers the bank, stays within 6.8 to 7.8 MHz. Where the
   limit cycle sets σ it scales with the element, so a smaller element
   hardly lowers the peak: ``prop_wide`` 2 gave at most 27.7 MHz (ff);
   ``prop_wide`` 2 with ``ki_wide`` 6 at most 23.9 MHz but 19 to 20 degrees
   of phase margin against 36 to 38; ``prop_wide`` 1 at most 8.4 MHz, no
   wider than the narrow gear, with 8 to 17 degrees. No register setting
   meets the row at every place of the lock code with the phase margin of
   the present one, so the defaults stay and the row stands open in
   ``signoff/pending``. With the elements' limit cycle alone setting σ the
   linearised bandwidth is set by the loop's latency, not by the element's
   size, so what keeps the wide gear under the limit at a whole code is a
   design change still to make.

12 Noise sources
================

1. The first timing noise of refbuf, its output noise integrated from the
   reference frequency up at the DC switching point over the output slew,
   was 0.74 ps at ss (65 mV rms over 87 mV/ps). The DC point holds the high
   gain of both inverters for as long as the noise needs, where an edge
   passes it in 8 ps. The noise is now weighted by 4 sin²(π *f* *T*\ :sub:`r`),
   its mean square change over the 10 to 90 % rise time, which gives 0.13 ps.
2. The detector's input-referred noise at ``d`` rose from 8 nV/√Hz below
   10 GHz to 0.5 µV/√Hz at 1 THz, because the gain of the ``d`` buffer at its
   switching point falls from about 1 GHz, so its integral over the
   evaluation window grew with the top of the sweep. The sampler is now
   measured with ``dsa`` held past the buffer (14 to 21 nV/√Hz from 100 MHz
   to 1 THz), and the
   buffer's own output noise is weighted as refbuf's is.
3. The transient operating point of ``benches/refbuf_noise.sp`` failed at ss
   with "Timestep too small" on ``ref_in`` and a singular matrix at the
   detector reference's MOS capacitor, with ``itl1=1000`` and without KLU,
   which the noise analysis cannot use. ``rshunt=1e10``, as in the ring
   bench, gives it a solution.
4. The first linearity check of the ISF compared the runs of 0.5 and 1 fC kick
   by kick and found the doubled shift up to 22.7 % away from twice the
   single one at ss. The earlier kicks had moved the copies' phase by up to
   1.6 ps more in the run of 1 fC, so a kick at the same time fell at another
   place on a steep part of the ISF. Compared at the same place along the
   measured ISF, 1 fC gives twice the shift of 0.5 fC within 1.83 % of the
   ISF's peak, and the ISF run's 1 ps largest step agrees with 0.5 ps within
   0.61 % of the peak (six kicks a node, ss, coarse 8, fine 32).
5. At ff, with its 0.735 V and -40 °C, the DC sweep of
   ``benches/refbuf_noise.sp`` stopped with "Timestep too small" on refbuf's
   ``mid`` right at the switching point, and the operating point there failed
   as well. The gain of both inverters is highest there, and finer or
   downward steps, a lower ``rshunt`` or ``gmin`` and more gmin steps did not
   help. The sweep and the operating point now hold the output at vdd/2
   through 1 Ω, and the input at which the hold carries no current is the
   switching point. A 1 MH inductor in series keeps the hold off the noise
   run, and 1e15 Ω keeps it off the transient. The timing noise is 57 fs at
   ff, and 80 fs at tt and 129 fs at ss as before.
6. A first transient-noise run of the ring over 300 cycles at tt gave 4.7
   times the ISF estimate's σ²(k) at lag 100 and 2.3 times at lag 50, while
   lags 1 and 2 agreed within 3 %. Synthetic runs of the same coefficients
   put so large an excess at a chance of 0.4 %, so the cause could have been
   a slow state that the kicks' short windows miss. Over 4000 cycles the
   same deck stays within 1.5 spreads of the prediction at every lag and
   within 7 % up to lag 100 (``doc/model.rst`` section 8), and the check
   now runs 4000 cycles.
7. The first step check compared the noise runs at 1 and 0.5 ps edge by
   edge and found them 0.72 ps rms apart over 1000 cycles. The two runs see
   the same samples, but a small difference of phase places them on other
   parts of the ISF, so their trajectories part like two seeds. The step is
   now judged by the floor run's own jitter and by the two runs' σ²(k) at
   the short lags.
8. At ss the transient-noise check gave 20 to 30 % more σ²(k) than the ISF
   estimate at lags of 20 to 100 cycles, while lag 1 agreed within 5 %. The
   ring has a slow state that the ISF's kicks, each read within four
   periods, cannot see: the noiseless ring's period still rises by 5.9 fs
   over about 1000 cycles after the release at ss (1.2 fs at tt), and a
   test current's period change falls by up to 11 % at ss (6 % at tt)
   from the first to the second half of 60 cycles. The difference is stated
   in ``doc/model.rst`` section 8.3, and the model is not changed.

13 Logic flow
=============

1. The first SDC bounded the toggle's crossing into ``clk_div`` with a
   ``set_max_delay`` of half a period beside the asynchronous clock groups
   of ``clk_ref`` and ``clk_div``. OpenSTA found no path for it, because a
   clock group cuts a path ahead of any path delay, so no crossing was timed.
   The crossings are now timed through ``clk_div_lock``, a second clock on
   the ``clk_div`` port for the divided clock in lock, created once the tree
   is built and physically exclusive with ``clk_div``. It gives the toggle
   its half-cycle check and carries the other crossings' bounds
   (``doc/logic.rst`` section 11.1).
2. The first routed run stopped in the final report with STA-0562, because
   the flow's OpenSTA has no ``-corner`` on ``report_worst_slack``. Its log
   stayed behind, and a second ``make`` took the report as done and left the
   corner file empty. Each corner's slack is now read from ``report_checks
   -scenes CORNER -format slack_only`` over every path group, and the flow
   bench empties its work folder before each run.
