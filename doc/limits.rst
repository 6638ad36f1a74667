.. ---------------------------------------------------------------------------
.. limits.rst  operating limits of the loop
.. ---------------------------------------------------------------------------

==========================
lickstart operating limits
==========================

1 Operating conditions
======================

The ring oscillator runs from the core supply without a regulator, and its
frequency follows the supply and the temperature. The loop corrects the ring
through its fine bank alone. The narrow gear moves its integral by 1/64 fine
unit a reference cycle, and its quarter-unit element corrects about 0.29 ps a
cycle. The wide gear moves the integral by 2/64 unit, and the acquisition by
12/64 unit with 5.25 units of proportional step. A disturbance that the gear
in force cannot follow gives long runs of detector decisions of one sign, and
``lickstart_lock`` declares a loss in phase on 96 successive decisions of one
sign. In lock a cycle slip is a loss in frequency, read from the monitor
windows' running count of ck4 edges, and in the acquisition four successive
runs of 32 or more are a loss in phase (``doc/logic.rst`` section 5.2).
A first loss in the narrow gear drops ``locked`` and falls back into the
acquisition's gains with the gate open. A second loss before the narrow gear
returns starts a new search with the gate closed, which stops ``ck_tx`` for
about 3 us. The rows of the specification hold within the limits of sections
2 to 5.

Every figure of sections 2 to 5 is a model figure. The ring, dividers,
retimer and detector are the block fits that ``make model-parameters`` made
from transistor block runs (schematic) at each corner, in
``tests/cases/model_<corner>.json``. Only the ring follows supply and
temperature, through the fits' slopes of its log period (``supply_per_v`` and
``temperature_per_k``). The delays of the dividers, the retimer and the
detector are held at their values at the corner. Sections 2 and 3.1 come
from the loop's own time-domain model (``lickstart/phasenoise.py``), and
sections 3.2, 4 and 5 from the RTL of ``rtl/`` in Icarus under cocotb,
closed around the loop model (``lickstart/harness.py``). No transistor run
was made for these sections. The figures are at ratio 32 unless a table
gives its ratio, with the registers at their reset values.

``make limits`` (``python3 -m lickstart.limits``) writes every table of
sections 2 to 5 and the run below.

.. generated: run

The run at commit 645bcfaf1d6e on 2026-12-25, at ratios 32, 24 and 28, took
29.1 minutes of wall time and 26.7 processor minutes in one process at a time,
of which the logic harness took 22.6 minutes.

.. end

2 Frequency pushing
===================

The following table gives the ring's frequency pushing at ratio 32 from the
block fits, one fine unit at the narrow gear's lock code, and the move of
that lock code that makes up for the pushing. A faster ring needs more fine
units. The lock code is given with the coarse code at which it lies.

.. generated: pushing

======  ======  ======  ========  ======  =========  ========  =======
corner  %/mV    %/K     unit (%)  coarse  lock code  units/mV  units/K
======  ======  ======  ========  ======  =========  ========  =======
tt      +0.131  -0.103  0.0245    33      44.3       +5.33     -4.19
ss      +0.141  -0.108  0.0295    8       46.0       +4.78     -3.67
ff      +0.108  -0.098  0.0220    61      19.6       +4.92     -4.47
======  ======  ======  ========  ======  =========  ========  =======

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

3 Supply steps and temperature ramps in lock
============================================

3.1 Each gear alone
-------------------

Each gear is run alone, held in its gains, in the loop's own model. The loop
starts at its lock code (the acquisition from its preset half its step
below), runs 1024 reference cycles, and then takes a supply
step or a temperature ramp, applied to the ring as the lengthening of each
reference cycle. The run detector of ``lickstart_lock`` is applied to the
run's own decisions, and ``tests/test_limits.py`` checks its Python form
against the RTL. For the narrow gear, the gear of lock, the four-run test is
off and the monitor's windows are applied instead, back to back from the
run's first cycle, with the count of ck4 edges taken from the divided edge's
error. A disturbance is held when the detector never fires and the
fine code stays off both ends of the bank. A step is watched for 4096 cycles.
A ramp runs until it has moved the lock code by 14 fine units, or fewer where
the bank leaves less room with 4 units to spare, and the run goes on for
2048 cycles after it. The acquisition is held in its first phase by a count
of sign changes past the reach of its five-bit counter, so its gains stay in
force.

The largest step is found by doubling from 0.25 mV until a step fails and
then by twelve bisections, and the figure is the largest step that held.
Ramps are tried up to the rate that covers the span in 256 cycles, and a
gear that held at that rate is given as above it. Each figure was also
tried at a quarter, a half and three quarters of its value, and a figure
marked (a) failed at one of them. A figure marked (b) is set by the fine
bank, whose end the fine code met before any loss of lock, so it depends on
where the lock code lies and a tracking move would come first.

The following table gives the largest supply step and the fastest
temperature ramp that each gear holds at ratio 32.

.. generated: holds

======  ===========  ================  ================  ==============  ==============
corner  gear         supply rise (mV)  supply fall (mV)  warming (K/us)  cooling (K/us)
======  ===========  ================  ================  ==============  ==============
tt      narrow       0.155             0.165             0.84            0.85
tt      wide         0.349             0.401             1.60            1.68
tt      acquisition  2.051             2.045             > 3.26          > 3.26
ss      narrow       0.191             0.172             0.97            0.96
ss      wide         0.409             0.451             1.94            1.94
ss      acquisition  2.151 (b)         2.271             > 3.73          > 3.72
ff      narrow       0.160             0.174             0.79            0.79
ff      wide         0.499             0.321             1.51            1.48
ff      acquisition  2.182             2.130 (b)         > 3.06          > 3.06
======  ===========  ================  ================  ==============  ==============

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

The following table gives the same at ratios 24 and 28, each as the smaller
of its two directions, step in mV and ramp in K/us. The ring is taken at the
coarse code whose lock code lies nearest the middle of the fine bank.

.. generated: holds_ratios

=====  ======  ======  =========  ===========  ===========  =================
ratio  corner  coarse  lock code  narrow       wide         acquisition
=====  ======  ======  =========  ===========  ===========  =================
24     tt      66      51.1       0.125, 0.67  0.300, 1.29  1.054 (b), > 1.63
24     ss      33      36.8       0.139, 0.77  0.325, 1.45  1.794, > 2.97
24     ff      102     43.9       0.125, 0.63  0.308, 1.20  1.738, > 2.41
28     tt      48      15.5       0.141, 0.75  0.275, 1.42  1.432 (b), > 2.41
28     ss      19      34.7       0.159, 0.87  0.339, 1.67  2.044, > 3.36
28     ff      79      30.6       0.149, 0.70  0.299, 1.35  1.969, > 2.74
=====  ======  ======  =========  ===========  ===========  =================

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

3.2 Recovery without a search
-----------------------------

A step that the narrow gear cannot hold costs a search unless the fallback
recovers it. Each trial is a cold start of the RTL around the model at the
corner and ratio, run until the narrow gear has tracked for 64 cycles on one
coarse code, and then a supply step. The trial passes when ``locked`` stays
high, or when after a loss the sequencer returns to ``LOCKED`` in the narrow
gear with the gate open throughout and stays there for 400 cycles. A search,
an alarm, a closed gate, or no such return within 2000 cycles of the step
fails it. Band moves are allowed. Whether a step near the limit recovers
depends on where in the narrow gear's limit cycle it falls, so each step is
applied at seven instants, 0 to 42 cycles after tracking settled, each from
its own cold start, and passes only if every one passes. The largest step is
found by doubling from 0.5 mV and eight bisections, with the same checks as
in section 3.1. The gate stays open through a recovery, so ``ck_tx`` runs on
with the phase error of the table while ``locked`` is low.

The following table gives the largest supply step from which the sequencer
returns to the narrow gear without a search, with the largest phase error
and the most cycles until ``locked`` rose for good over the seven instants
of that step.

.. generated: recovery

=====  ======  =========  ==========  ======  =========  ==========  ======
ratio  corner  rise (mV)  error (ps)  relock  fall (mV)  error (ps)  relock
=====  ======  =========  ==========  ======  =========  ==========  ======
32     tt      0.98       458.1       369     1.02       460.7       384
32     ss      1.10       558.1       376     1.17       566.9       379
32     ff      1.08       416.8       388     1.11       414.1       393
24     tt      0.82       384.2       342     0.82       367.8       379
24     ss      0.89       453.1       381     0.92       444.4       376
24     ff      0.82       322.9       382     0.86       320.6       383
28     tt      0.89       418.1       389     0.95 (a)   433.4       416
28     ss      1.02       510.8       388     1.04       503.3       390
28     ff      0.95       365.4       385     0.98       366.2       392
=====  ======  =========  ==========  ======  =========  ==========  ======

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

4 Supply and temperature change over standby
============================================

Standby keeps every code, and the wake restarts the loop in the wide gear
from the held integral (``doc/logic.rst`` section 6), so a ring that moved
while it was held restarts off frequency. The restart is judged from the
eighth compared edge after the release through the sixteenth, and its error
must stay within 30 ps. Each trial is a cold start, tracking as in section
3.2, a standby of 40 cycles through the register bus with the ring's supply
or temperature moved halfway through it while the ring is held, and the wake.
The change at which the error reaches 30 ps is found by doubling from 0.125
mV or 0.125 K and eight bisections. The wake presets the filter, so the
error does not depend on when the standby begins.

The following table gives the restart's largest error with no change, and
the largest change in each direction that keeps it within 30 ps. The smallest
change of a row is the drift over standby that the restart row allows there.

.. generated: standby

=====  ======  ==============  ================  ================  ===========  ===========
ratio  corner  no change (ps)  supply rise (mV)  supply fall (mV)  warming (K)  cooling (K)
=====  ======  ==============  ================  ================  ===========  ===========
32     tt      4.8             0.38              0.49              0.62         0.49
32     ss      2.0             0.52              0.52              0.67         0.67
32     ff      4.6             0.43              0.62              0.68         0.47
24     tt      1.8             0.46              0.50              0.64         0.58
24     ss      8.2             0.34              0.55              0.72         0.44
24     ff      1.5             0.54              0.62              0.69         0.60
28     tt      5.8             0.35              0.51              0.65         0.45
28     ss      4.2             0.41              0.51              0.67         0.54
28     ff      2.5             0.47              0.60              0.66         0.52
=====  ======  ==============  ================  ================  ===========  ===========

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

5 Band moves in tracking
========================

While tracking, an integral of 56 units or more moves the coarse code one
band up and one below 8 units moves it one band down, once the integral
offset by the band's step lands 2 units clear of the new band's other margin
or reaches the bank's last unit, and the loop reacquires in ``ACQUIRE`` with
``locked`` low (``doc/logic.rst`` section 5.1). Each run is a cold start,
tracking as in section 3.2, and then a
temperature ramp at a quarter of the narrow gear's integral slew until the
first move. That move offsets the integral by the band step that the search
measured, because no step has been learned yet. The move's phase hit is the
largest error from the move until ``locked`` rises again. The error on the
last compared edge before the move is the ramp's lag, given apart. The hit
grows with the difference between the search's step and the band's own,
which the first move across each carry length must take on trust.

The following table gives each move with its coarse codes, the bits that its
carry toggles, the search's band step and the step learned after the move
(fine units), the lag, the largest error within eight cycles of the move,
the hit and the cycles from the move to ``locked``.

.. generated: moves

=====  ======  ==========  ====  ===========  ============  ========  =============  ========  ======
ratio  corner  coarse      bits  search step  learned step  lag (ps)  8 cycles (ps)  hit (ps)  relock
=====  ======  ==========  ====  ===========  ============  ========  =============  ========  ======
32     tt      33 to 34    2     40           39.7          -0.1      37.8           37.8      105
32     tt      33 to 32    1     40           42.3          +0.1      66.4           66.4      114
32     ss      8 to 9      1     44           46.2          -1.4      54.5           54.5      107
32     ss      8 to 7      4     44           37.8          -1.1      44.0           61.1      115
32     ff      61 to 62    2     36           35.8          -1.0      29.7           29.7      103
32     ff      61 to 60    1     36           36.9          -0.3      48.8           48.8      114
24     tt      66 to 67    1     47           42.3          -0.1      31.7           31.7      117
24     tt      66 to 65    2     47           39.2          -0.4      30.2           65.2      175
24     ss      33 to 34    2     52           42.8          -2.0      37.2           96.4      159
24     ss      33 to 32    1     52           46.1          -1.7      45.7           57.6      136
24     ff      102 to 103  1     41           36.9          -0.5      24.4           24.4      109
24     ff      102 to 101  2     41           35.8          -0.4      24.7           33.6      141
28     tt      48 to 49    1     36           42.1          -0.5      59.0           70.5      142
28     tt      48 to 47    5     36           35.1          +0.0      41.0           41.0      125
28     ss      19 to 20    3     53           39.8          -1.7      48.9           183.1     207
28     ss      19 to 18    1     53           46.0          -1.3      48.3           75.5      153
28     ff      79 to 80    5     36           30.2          -0.8      22.5           34.9      126
28     ff      79 to 78    1     36           36.9          -0.2      43.7           43.7      114
=====  ======  ==========  ====  ===========  ============  ========  =============  ========  ======

Model figures from ``make limits`` (``python3 -m lickstart.limits``) at commit
645bcfaf1d6e, run on 2026-12-25.

.. end

6 Output load
=============

.. Written by 'make load-report' (python3 -m lickstart.output_load), not by hand.

The transmitter's clock pin was loaded with 20 and 40 fF behind 10 and 50 um
of minimum-width M4 (``spice/tx_route.sp``), and with the 10 fF of the signoff
decks at the buffer output. Behind a route every edge is read at the pin. The
gate and duty benches ran at each corner (``make load-report``, one run at a
time) in ngspice on 2026-12-22 at commit 756691fe247f. Every figure comes from
the schematics.

The following table gives the shortest ``ck_tx`` pulse of the gate bench over
its enable sweep and the lowest and highest duty cycle of the duty bench over
its nominal run and 20 mismatch seeds. Each margin is taken to the row
(gate_pulse, duty_low, duty_high) and is negative where the row is missed.

======  ==========  =========  ==================  ==============  ===============  ==============  ================  ==============
corner  route (um)  load (fF)  shortest pulse (%)  margin to 45 %  lowest duty (%)  margin to 47 %  highest duty (%)  margin to 53 %
======  ==========  =========  ==================  ==============  ===============  ==============  ================  ==============
tt      none        10         49.44               +4.44           48.98            +1.98           49.82             +3.18
tt      10          20         49.09               +4.09           48.64            +1.64           49.49             +3.51
tt      50          20         46.35               +1.35           48.09            +1.09           49.13             +3.87
tt      10          40         48.37               +3.37           48.01            +1.01           48.96             +4.04
tt      50          40         34.18               -10.82          46.87            -0.13           48.41             +4.59
ss      none        10         49.21               +4.21           48.35            +1.35           49.35             +3.65
ss      10          20         48.31               +3.31           47.42            +0.42           48.51             +4.49
ss      50          20         39.23               -5.77           45.75            -1.25           47.35             +5.65
ss      10          40         44.87               -0.13           45.20            -1.80           46.63             +6.37
ss      50          40         11.17               -33.83          42.37            -4.63           44.98             +8.02
ff      none        10         49.53               +4.53           49.52            +2.52           50.26             +2.74
ff      10          20         49.37               +4.37           49.37            +2.37           50.12             +2.88
ff      50          20         48.88               +3.88           49.22            +2.22           50.01             +2.99
ff      10          40         49.20               +4.20           49.21            +2.21           49.96             +3.04
ff      50          40         45.11               +0.11           48.85            +1.85           49.85             +3.15
======  ==========  =========  ==================  ==============  ===============  ==============  ================  ==============

The longest route measured that meets every row at every corner is 10 um with
20 fF, and no route measured does so with 40 fF.

The following figures miss their rows. Signoff holds these rows at 10 fF
alone, and a miss at a heavier load stands as an open item. The design notes
on the clock gate and output buffer give the cause.

* tt at 40 fF behind 50 um: gate.min_pulse_pct 34.18 % (row gate_pulse)
* tt at 40 fF behind 50 um: duty.min_pct 46.87 % (row duty_low)
* ss at 20 fF behind 50 um: gate.min_pulse_pct 39.23 % (row gate_pulse)
* ss at 20 fF behind 50 um: duty.min_pct 45.75 % (row duty_low)
* ss at 40 fF behind 10 um: gate.min_pulse_pct 44.87 % (row gate_pulse)
* ss at 40 fF behind 10 um: duty.min_pct 45.20 % (row duty_low)
* ss at 40 fF behind 50 um: gate.min_pulse_pct 11.17 % (row gate_pulse)
* ss at 40 fF behind 50 um: duty.min_pct 42.37 % (row duty_low)
