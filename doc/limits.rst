.. ---------------------------------------------------------------------------
.. limits.rst  operating limits of lickstart
.. ---------------------------------------------------------------------------

==========================
lickstart operating limits
==========================

1 Output load
=============

.. Written by 'make load-report' (python3 -m lickstart.output_load), not by hand.

The transmitter's clock pin was loaded with 20 and 40 fF behind the route of
``spice/tx_route.sp``, and with the 10 fF of the signoff decks at the buffer
output. Behind the route every edge is read at the pin. The gate and duty
benches ran at each corner (``make load-report``, one run at a time) in
ngspice on 2026-12-22 at commit bccf7f0fa210. Every figure comes from the
schematics.

The following table gives the shortest ``ck_tx`` pulse of the gate bench over
its enable sweep and the lowest and highest duty cycle of the duty bench over
its nominal run and 20 mismatch seeds. Each margin is taken to the row
(gate_pulse, duty_low, duty_high) and is negative where the row is missed.

======  =========  ==================  ==============  ===============  ==============  ================  ==============
corner  load (fF)  shortest pulse (%)  margin to 45 %  lowest duty (%)  margin to 47 %  highest duty (%)  margin to 53 %
======  =========  ==================  ==============  ===============  ==============  ================  ==============
tt      10         49.44               +4.44           48.98            +1.98           49.82             +3.18
tt      20         46.35               +1.35           48.09            +1.09           49.13             +3.87
tt      40         34.18               -10.82          46.87            -0.13           48.41             +4.59
ss      10         49.21               +4.21           48.35            +1.35           49.35             +3.65
ss      20         39.23               -5.77           45.75            -1.25           47.35             +5.65
ss      40         11.17               -33.83          42.37            -4.63           44.98             +8.02
ff      10         49.53               +4.53           49.52            +2.52           50.26             +2.74
ff      20         48.88               +3.88           49.22            +2.22           50.01             +2.99
ff      40         45.11               +0.11           48.85            +1.85           49.85             +3.15
======  =========  ==================  ==============  ===============  ==============  ================  ==============

The following figures miss their rows. Signoff holds these rows at 10 fF
alone, and a miss at a heavier load stands as an open item. The design notes
on the clock gate and output buffer give the cause.

* tt at 40 fF: gate.min_pulse_pct 34.18 % (row gate_pulse)
* tt at 40 fF: duty.min_pct 46.87 % (row duty_low)
* ss at 20 fF: gate.min_pulse_pct 39.23 % (row gate_pulse)
* ss at 20 fF: duty.min_pct 45.75 % (row duty_low)
* ss at 40 fF: gate.min_pulse_pct 11.17 % (row gate_pulse)
* ss at 40 fF: duty.min_pct 42.37 % (row duty_low)
