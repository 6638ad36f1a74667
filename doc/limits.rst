.. ---------------------------------------------------------------------------
.. limits.rst  operating limits of lickstart
.. ---------------------------------------------------------------------------

==========================
lickstart operating limits
==========================

1 Output load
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
