.. ---------------------------------------------------------------------------
.. wire_loads.rst  margins at doubled ring wire load
.. ---------------------------------------------------------------------------
.. Written by 'make wire-report' (python3 -m lickstart.wire_report), not by hand.

===================================
lickstart at doubled ring wire load
===================================

1 Conditions
============

No analog block of lickstart is drawn, so the gated ring's estimated wire load
is doubled to stand in for its layout. Every wire load in the ring's leaf
cells is ``cwire*cscale*ring_wire``, which covers the stage outputs and inner
nets, the coarse slices and their code inverters, the taps and the clock
driver. ``ring_wire`` is 1 at every corner of the sign-off and 2 in these
runs, and every other block is unchanged.

Every figure comes from ngspice on the schematics, and the model rows from the
phase-domain model whose block fits and noise sources the model bench measures
again on transistors at the doubled load. Jitter is an estimate from simulated
sensitivities and device noise. The logic rows (logic_bench and logic_reset)
and the flow rows (flow_routing, slack_slow_setup, slack_slow_hold,
slack_fast_setup and slack_fast_hold) are not ring-wire rows, because the
logic bench runs the RTL around the loop model at no analog corner and the
logic's flow is not built yet.

The gate and monitor benches hold no ring cell (the gate bench drives the
clock gate from a stand-in for the ring's tap and the monitor bench feeds the
counter front end from a pulse source), so ``ring_wire`` cannot move their
figures. They are run all the same, as every bench that bears on a row is.

2 Margins
=========

The following table gives each ring-wire row at each of its corners at
``ring_wire`` = 1 and 2. The margin is the figure's distance inside its limit
in the row's unit (the limit less the figure for a maximum, the figure less
the limit for a minimum), and the change is the margin at 2 less that at 1, so
a negative change is lost margin. A row with its own corners appears at those
alone, and the last column says whether the figure at 2 meets the limit.

========================  ============  ===========  ======  ===========  ===========  =========  ======
row                       limit         unit         corner  ring_wire 1  ring_wire 2  change     at 2
========================  ============  ===========  ======  ===========  ===========  =========  ======
range_low                 at most 6     GHz          tt      4.077        3.386        +0.6906    met
range_low                 at most 6     GHz          ss      2.985        2.38         +0.605     met
range_low                 at most 6     GHz          ff      5.254        4.572        +0.682     met
range_high                at least 8    GHz          tt      11.9         11.8         -0.0963    met
range_high                at least 8    GHz          ss      9.064        8.966        -0.09857   met
range_high                at least 8    GHz          ff      14.84        14.76        -0.0816    met
fine_overlap              at least 1.2  ratio        tt      1.552        1.306        -0.2456    met
fine_overlap              at least 1.2  ratio        ss      1.388        1.137        -0.2502    missed
fine_overlap              at least 1.2  ratio        ff      1.829        1.584        -0.2455    met
gate_pulse                at least 45   % of period  tt      49.44        49.44        0          met
gate_pulse                at least 45   % of period  ss      49.21        49.21        0          met
gate_pulse                at least 45   % of period  ff      49.53        49.53        0          met
duty_low                  at least 47   %            tt      48.98        48.91        -0.0769    met
duty_low                  at least 47   %            ss      48.35        48.26        -0.0922    met
duty_low                  at least 47   %            ff      49.52        49.47        -0.0449    met
duty_high                 at most 53    %            tt      49.82        49.76        +0.0544    met
duty_high                 at most 53    %            ss      49.35        49.28        +0.0765    met
duty_high                 at most 53    %            ff      50.26        50.22        +0.0422    met
monitor_error             at most 1     %            tt      0.04783      0.04783      0          met
monitor_error             at most 1     %            ss      0.337        0.337        0          met
monitor_error             at most 1     %            ff      0.04783      0.04783      0          met
monitor_step_up           at least 1    flag         tt      1            1            0          met
monitor_step_up           at least 1    flag         ss      1            1            0          met
monitor_step_up           at least 1    flag         ff      1            1            0          met
monitor_step_down         at least 1    flag         tt      1            1            0          met
monitor_step_down         at least 1    flag         ss      1            1            0          met
monitor_step_down         at least 1    flag         ff      1            1            0          met
monitor_quiet             at most 0     flag         tt      0            0            0          met
monitor_quiet             at most 0     flag         ss      0            0            0          met
monitor_quiet             at most 0     flag         ff      0            0            0          met
cold_start                at most 4     us           ss      3.096        3.112        -0.016     met
jitter                    at most 4     ps rms       ss      2.01         2.062        -0.0522    met
jitter_stretch (stretch)  at most 3     ps rms       ss      2.01         2.062        -0.0522    met
bandwidth_wide            at most 25    MHz          tt      21.55        28.05        -6.502     missed
bandwidth_wide            at most 25    MHz          ss      20.23        20.13        +0.098     met
bandwidth_wide            at most 25    MHz          ff      28.93        19.74        +9.19      met
bandwidth_narrow          at most 25    MHz          tt      7.051        7.292        -0.241     met
bandwidth_narrow          at most 25    MHz          ss      7.629        7.685        -0.056     met
bandwidth_narrow          at most 25    MHz          ff      6.944        6.695        +0.249     met
reference_spur (stretch)  at most -35   dBc          tt      -40.91       -43.52       +2.61      met
reference_spur (stretch)  at most -35   dBc          ss      -41.06       -37.17       -3.89      met
reference_spur (stretch)  at most -35   dBc          ff      -47.56       -42.66       -4.9       met
restart_phase             at most 30    ps           tt      2.76         3.591        -0.8312    met
restart_phase             at most 30    ps           ss      5.203        1.337        +3.866     met
restart_phase             at most 30    ps           ff      3.584        1.014        +2.57      met
lock_start                at least 40   ps           tt      51.96        52.69        +0.727     met
lock_start                at least 40   ps           ss      48.94        56.73        +7.79      met
lock_start                at least 40   ps           ff      51.04        51.1         +0.0575    met
lock_typical              at most 10    ps           tt      2.08         1.948        +0.132     met
lock_corners              at most 10    ps           tt      2.08         1.948        +0.132     met
lock_corners              at most 10    ps           ss      4.162        4.267        -0.1057    met
lock_corners              at most 10    ps           ff      2.061        1.729        +0.3326    met
lock_count                at most 0     cycles       tt      0            0            0          met
lock_count                at most 0     cycles       ss      0            0            0          met
lock_count                at most 0     cycles       ff      0            0            0          met
lock_sign                 at most 0     updates      tt      0            0            0          met
lock_sign                 at most 0     updates      ss      0            0            0          met
lock_sign                 at most 0     updates      ff      0            0            0          met
power                     at most 20    mW           tt      0.7572       0.7647       -0.007456  met
model_agreement           at most 20    %            tt      16.28        32.23        -15.95     missed
model_agreement           at most 20    %            ss      30.67        18.82        +11.85     met
model_agreement           at most 20    %            ff      28.45        22.52        +5.925     missed
========================  ============  ===========  ======  ===========  ===========  =========  ======

3 Runs
======

Each run is ``signoff sim signoff/lickstart.toml BENCH --corner CORNERS --at
ring_wire=2`` (2026-12-22 and 2026-12-23), at every corner in one run or, for
a bench named with its corner, at that corner alone. The figures at
``ring_wire`` = 1 come from the signoff run of dc47ee1 (2026-12-23). The
following table gives the commit of each run at 2, its wall time and the
processor time of signoff and every process it started.

=======  =======  ==========  =======  =================
run      commit   date        minutes  processor minutes
=======  =======  ==========  =======  =================
ring     9af748f  2026-12-22  5.6      15.5
gate     0c56607  2026-12-22  1.0      2.5
duty     0c56607  2026-12-22  2.8      8.2
monitor  0c56607  2026-12-22  5.3      8.0
model    ecdb092  2026-12-22  21.3     57.4
loop-tt  b3bc512  2026-12-22  42.5     43.7
loop-ss  b3bc512  2026-12-22  44.8     44.2
loop-ff  d3fa8e5  2026-12-23  21.1     38.6
=======  =======  ==========  =======  =================

The runs at ``ring_wire`` = 2 took 218 processor minutes in all.

4 Rows missed
=============

The following rows miss their limit at the doubled load::

   fine_overlap at ss: 1.1373 ratio (at least 1.2), against 1.38752 at ring_wire = 1, which meets it
   bandwidth_wide at tt: 28.05 MHz (at most 25), against 21.548 at ring_wire = 1, which meets it
   model_agreement at tt: 32.227 % (at most 20), against 16.2753 at ring_wire = 1, which meets it
   model_agreement at ff: 22.5218 % (at most 20), against 28.4466 at ring_wire = 1, which misses it too
