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
sign or on four successive runs of 32 or more (``doc/logic.rst`` section 5.2).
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
.. end

2 Frequency pushing
===================

The following table gives the ring's frequency pushing at ratio 32 from the
block fits, one fine unit at the narrow gear's lock code, and the move of
that lock code that makes up for the pushing. A faster ring needs more fine
units. The lock code is given with the coarse code at which it lies.

.. generated: pushing
.. end

3 Supply steps and temperature ramps in lock
============================================

3.1 Each gear alone
-------------------

Each gear is run alone, held in its gains, in the loop's own model. The loop
starts at its lock code, runs 1024 reference cycles, and then takes a supply
step or a temperature ramp, applied to the ring as the lengthening of each
reference cycle. The run detector of ``lickstart_lock`` is applied to the
run's own decisions, and ``tests/test_limits.py`` checks its Python form
against the RTL. A disturbance is held when the detector never fires and the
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
.. end

The following table gives the same at ratios 24 and 28, each as the smaller
of its two directions, step in mV and ramp in K/us. The ring is taken at the
coarse code whose lock code lies nearest the middle of the fine bank.

.. generated: holds_ratios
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
in section 3.1.

The following table gives the largest supply step from which the sequencer
returns to the narrow gear without a search, with the largest phase error
and the most cycles until ``locked`` rose for good over the seven instants
of that step.

.. generated: recovery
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
.. end

5 Band moves in tracking
========================

While tracking, an integral of 56 units or more moves the coarse code one
band up and one below 8 units moves it one band down, and the loop
reacquires in ``ACQUIRE`` with ``locked`` low (``doc/logic.rst`` section
5.1). Each run is a cold start, tracking as in section 3.2, and then a
temperature ramp at a quarter of the narrow gear's integral slew until the
first move. That move offsets the integral by the band step that the search
measured, because no step has been learned yet. The move's phase hit is the
largest error from the move until ``locked`` rises again. The error on the
last compared edge before the move is the ramp's lag, given apart.

The following table gives each move with its coarse codes, the bits that its
carry toggles, the search's band step and the step learned after the move
(fine units), the lag, the largest error within eight cycles of the move,
the hit and the cycles from the move to ``locked``.

.. generated: moves
.. end

6 Output load
=============

The table of this section comes from ``make load-report``.
