.. ---------------------------------------------------------------------------
.. datasheet.rst  lickstart transmit clock datasheet
.. ---------------------------------------------------------------------------

===================
lickstart datasheet
===================

1 Description
=============

lickstart is the transmit clock of a half-rate 16 Gb/s serial-link
transmitter on ASAP7. It multiplies a 250 MHz reference by 24, 28 or 32 to
give 6.0, 7.0 or 8.0 GHz at ``ck_tx``, in an integer-N bang-bang digital PLL
with two loop gears. The ring oscillator is a three-stage NAND-gated ring
whose first stage can be held. In standby the ring rests with exactly one
edge waiting, both dividers hold a preset state and every code stays in its
register. A restart is released on a retimed reference edge, so the loop
resumes tracking nearly in phase instead of reacquiring.

The IP is a pre-layout design on the ASAP7 predictive models. Every figure of
this datasheet comes from ngspice on the schematics, with junction areas and
estimated wire loads on every net, or from the loop model built on those
runs. No analog block has been drawn, and no figure comes from an extracted
layout.

The following diagram shows the blocks and their main signals.

::

    ref_in -> refbuf --ref--+-------------------------------------> bbpd.clk
                            |                                         | early
                            v                                         v
                         retimer <-- run_ring, run_div, trim[4:0] -- logic (SystemVerilog)
                            | rel_ring          | rel_div             | coarse[6:0], fine[63:0], prop[1:0]
                            v                   |                     v
           +------- ring (stage 1 gated, 3 stages, banks) ---ck---> ckgate --> outbuf --> ck_tx
           |                |                   |
           |                v ck                v
           |              div4 (TSPC, start[1:0]) --ck4--+--> div678 (start[2:0]) --div--> bbpd.d, logic clk_div
           |                                             +--> cntfe --count[7:0]--> logic (band search, monitor)

The key features are these:

* 6.0, 7.0 and 8.0 GHz from a 250 MHz reference, selected by a register
* phase-aligned restart from standby with every code kept, within 30 ps of
  the locked phase from the eighth compared reference edge
* a sense-amplifier bang-bang detector and a proportional-integral filter
  with an acquisition phase and a wide and a narrow gear, each of at most
  25 MHz of bandwidth
* a seven-bit binary coarse bank and a 64-unit thermometer fine bank, whose
  range covers 6.0 to 8.0 GHz at every corner
* a counter-based coarse-then-fine band search and a trim calibration of the
  release, so a cold start needs no code from outside
* holdover on a missing reference, with the output kept running
* a frequency monitor over 32 reference cycles that flags a 2 % step
* a latch-based clock gate that gives only whole pulses at ``ck_tx``
* one 0.7 V supply and about 1 mW of analog power at 8.0 GHz (section 6)

The blocks, the logic and the loop model are described in
``doc/blocks.rst``, ``doc/logic.rst`` and ``doc/model.rst``.

2 Ports
=======

The register bus and the status outputs other than ``holdover`` are in the
domain of ``clk_ref``, the reference after the reference buffer, which
follows ``ref_in`` by 11.8 ps at tt (refbuf bench on 2026-12-20, schematic,
``doc/blocks.rst`` section 11). The following table lists the ports of the IP.

==================  =========  ===========================  =========================================================
port                direction  domain                       description
==================  =========  ===========================  =========================================================
``ref_in``          in         reference                    250 MHz reference clock
``ck_tx``           out        ring                         transmit clock, 6.0, 7.0 or 8.0 GHz, gated with whole
                                                            pulses
``vdd``             supply                                  0.7 V, 5 % either way
``vss``             supply                                  ground
``rst_n``           in         asynchronous                 reset of the logic, active low
``reg_addr[3:0]``   in         ``clk_ref``                  register address
``reg_wdata[7:0]``  in         ``clk_ref``                  register write data
``reg_write``       in         ``clk_ref``                  write strobe, taken on the rising edge of ``clk_ref``
``reg_rdata[7:0]``  out        ``clk_ref``                  read data, combinational from ``reg_addr``
``locked``          out        ``clk_ref``                  high in the narrow gear once the loop is locked
``holdover``        out        ``clk_div``, asynchronous    high while the reference is missing and for eight
                               to ``clk_ref``               divided cycles after it returns
``alarm``           out        ``clk_ref``                  high when a search or the cold start's calibration
                                                            fails, with the loop open and the gate closed
==================  =========  ===========================  =========================================================

``holdover`` comes from the divided-clock domain, because the reference
domain stops with the reference. It is asynchronous to ``clk_ref`` and must
be synchronised by the receiver. ``rst_n`` resets every register of the logic
asynchronously, and the IP holds no reset synchroniser, so its release must
be timed to ``ref_in``.

The benches drive ``ref_in`` with 25 ps edges through 50 ohm into 50 fF, and
load ``ck_tx`` with 10 fF and its wire. Section 8.3 gives the heavier loads
that ``ck_tx`` can drive. The register bus is clocked by the reference, so it
cannot be written while the reference is missing.

3 Registers
===========

Registers are written on the rising edge of ``clk_ref`` when ``reg_write`` is
high, and ``reg_rdata`` follows ``reg_addr`` combinationally. Addresses 10 to
14 read the live codes, and a write to them stores a code for the manual
start (section 4.2). Gains are read by the filter on every cycle, so a gain
written in lock applies from the next decision. Bits not listed read 0, and
integral steps are in 1/64 fine unit. The following table gives the map.

=======  ===================  ====  =====  ======  =============================================================
address  name                 bits  reset  access  description
=======  ===================  ====  =====  ======  =============================================================
0        ``sel``              1:0   2      RW      ratio 24, 28 or 32 for 0, 1 and 2 (3 gives 32), and a
                                                   change restarts from ``HOLD``
0        ``standby``          2     0      RW      standby request
0        ``recalibrate``      3     0      W1      restart from ``HOLD``, clears itself and reads 0
0        ``manual``           4     0      RW      start from addresses 10 to 14 instead of a calibration
0        ``selftest``         5     0      W1      request the monitor's self-test, clears itself
                                                   and reads 0
1        ``ki_acquire``       5:0   12     RW      integral step while acquiring
2        ``ki_wide``          5:0   2      RW      integral step in the wide gear
3        ``ki_narrow``        5:0   1      RW      integral step in the narrow gear
4        ``prop_acquire``     2:0   4      RW      fine units added by an early decision while acquiring
4        ``prop_wide``        4:3   3      RW      elements of the acquisition and the wide gear (both)
4        ``prop_narrow``      6:5   1      RW      element of the narrow gear (the quarter unit)
5        ``acquire_changes``  4:0   6      RW      sign changes that end the acquisition (0 for none)
6        ``gear_changes``     4:0   2      RW      sign changes in 16 decisions that shift to the narrow gear
                                                   (0 for never)
7        ``fine_gain``        7:0   64     RW      fine units of one ck4 edge in a 128-cycle count at ratio 32,
                                                   in 1/16 unit
8        status               0     0      R       ``locked``
8        status               1     0      R       ``holdover``
8        status               2     0      R       ``alarm``
8        status               3     0      R       narrow gear
8        status               4     0      R       monitor ``up``, the last window 1.56 % or more above nominal
8        status               5     0      R       monitor ``down``, the last window 1.56 % or more below nominal
8        status               6     0      R       monitor result valid
9        monitor reading      7:0   0      R       last window's count less the nominal, in ck4 edges, signed
                                                   and held at -128 and 127
10       ``coarse``           6:0   64     RW      coarse code (live code read, manual start code written)
11       fine units           6:0   32     RW      whole fine units of the integral (live read, manual written)
12       ``trim``             4:0   0      RW      release trim (live read, manual written)
13       presets              4:0   0      RW      ``div678_start`` (4:2) and ``div4_start`` (1:0) (live read,
                                                   manual written)
14       band step            7:0   0      RW      band step in whole fine units, the search's or the last
                                                   learned (live read, manual written)
15       state                3:0   0      R       sequencer state, as in the table below
15       busy                 4     0      R       the self-test is running or waiting for lock
15       pass                 5     0      R       the last self-test passed
15       fail                 6     0      R       the last self-test failed
=======  ===================  ====  =====  ======  =============================================================

The reset column of addresses 10 to 14 gives the reset of the stored manual
start code. The following table gives the codes of address 15.

====  ===========  ======================================================
code  state        action
====  ===========  ======================================================
0     ``HOLD``     ring and dividers held, after reset, ``recalibrate``
                   or a change of ``sel``
1     ``SEARCH``   band search
2     ``PRESET``   divider presets by trial restarts
3     ``TRIM``     trim calibration by trial restarts
4     ``START``    restart into the acquisition
5     ``ACQUIRE``  filter running, until the narrow gear
6     ``REFINE``   trim refined from lock
7     ``RESUME``   restart into the wide gear
8     ``LOCKED``   tracking in the narrow gear
9     ``STANDBY``  gate closed, ring and dividers held, codes kept
10    ``WAKE``     restart from standby or a manual start
11    ``REALIGN``  dividers realigned after the reference returns
12    ``ALARM``    loop open after a failed search
====  ===========  ======================================================

4 Operating modes
=================

4.1 Cold start
--------------

After reset the ring and dividers are held for 16 reference cycles with the
gate closed. The band search then finds the coarse code by successive
approximation on counts of ck4 edges. Counts over 128 reference cycles at
the two neighbouring codes that hold the ring nearest the middle of the fine
bank give the band step and the fine code, and the code whose fine code lies
nearer the middle is taken. While the ring lies past a margin of 8 units on
the far side, the search goes on one code at a time. It takes 2.3 to 2.6 us,
and sets ``alarm`` when no code within reach holds the ring. The
divider presets and the five-bit release trim are then found by trial
restarts, each judged by the detector's first decision, and a phase-aligned
restart closes the loop into the acquisition.

The filter runs in three phases. The acquisition pulls in with a large
proportional step and ends after ``acquire_changes`` sign changes. The wide
gear follows with both proportional elements and shifts to the narrow gear
when 16 decisions hold ``gear_changes`` sign changes. The narrow gear
switches the quarter-unit element, and a first-order sigma-delta puts the
integral's fraction onto one fine unit. At the first narrow gear the trim is
refined from lock, the loop restarts into the wide gear, and ``locked`` and
the gate rise together when the narrow gear returns. Around the model the
cold start reached ``locked`` in 2.90 to 3.38 us at every ratio and corner
(whole logic bench at fc2d780 on 2026-12-24, model), and in at most 3.85 us
with the ring 1.5 % faster or slower (``doc/runs/search_sweep.txt``). With
``fine_gain`` written anywhere from 32 to 96, half to one and a half times
its reset value, every cold start of a run at fc2d780 over the same ring
scales at every corner and ratio locked (model, 7 scales each).

4.2 Manual start
----------------

A manual start restarts the loop from the codes of an earlier calibration
without any search. The codes and the band step are read from addresses 10
to 14 in lock and written back to the same addresses. With ``manual`` set, the
sequencer leaves ``HOLD`` on the first cycle that sees it, releases the ring
with the written codes into the wide gear with the gate open, and raises
``locked`` when the narrow gear is reached. ``HOLD`` is entered after reset,
``recalibrate`` and a change of ``sel``, so each of them starts a manual start
while ``manual`` is set and a cold start while it is clear.

4.3 Standby and restart
-----------------------

A standby request closes the gate at once in every state, and ``locked`` stays
low while it is set. The ring and the dividers are held two cycles after the
gate closes, with every code, the trim and the presets kept, and the counter
front end is cleared. When the request is cleared the ring and the dividers
are released together on the next reference edge, the gate opens with the
release, and the loop restarts from its kept codes in the wide gear, or in the
acquisition if it was acquiring. The phase error is then within 30 ps of its
locked value from the eighth compared edge (``restart_phase``, section 5). A
cold start under a standby request runs its search and calibration with the
gate closed and then rests in standby.

A ring that moves while it is held restarts off frequency. The supply and
temperature must therefore stay within the drift of section 8.1 over a
standby.

4.4 Holdover
------------

Holdover is detected in the divided-clock domain, since the reference domain
has no clock while the reference is missing. Four divided cycles without a
reference edge raise ``holdover``. The codes stay frozen, the ring runs on and
the gate stays open, so ``ck_tx`` continues at the held frequency. While the
reference is missing the outputs of the reference domain, ``locked`` among
them, keep their last values. When the reference returns, the dividers alone
are realigned by trial releases with the ring running, and the loop reacquires
through the acquisition. ``REALIGN`` lasted 23 to 28 reference cycles around
the model (logic bench of the signoff run of 623402a). A second gap during the
realignment starts its trials again.

Holdover is watched in ``LOCKED``, in every ``ACQUIRE`` but the cold start's
first and in ``REALIGN``. A loss of the reference while the dividers are held
is not seen, because the detector sees the reference only through the
divided clock. This happens in standby, where nothing runs until the wake,
and in the release cycle of a wake. A loss in that cycle leaves the ring and
dividers held with the gate enable already high, so ``ck_tx`` stops with no
flag raised until the reference returns and releases them.

4.5 Monitor and self-test
-------------------------

The frequency monitor counts ck4 edges over windows of 32 reference cycles
while the loop is locked and compares each total with the nominal count
(``8 * ratio``). A reading of ``ratio / 8`` edges (1.56 %) or more above or
below nominal sets ``up`` or ``down`` in the status register, so a 2 % step is
flagged and the reading error of one edge never is. A window 1.5 % or more off
nominal is also a loss of lock in frequency, and so is the running count of
the windows since the loop locked four edges or more off, a phase moved by
over three ck4 periods (section 4.6).

A write of 1 to ``CONTROL`` bit 5 requests the monitor's self-test. With
the loop locked at its nominal frequency, the monitor counts one window over
31 reference cycles, which must raise ``down`` alone, and one over 33, which
must raise ``up`` alone, each 3.1 % off the nominal count. The normal window
after them judges the test. If it is quiet, the test ends with ``pass`` or
``fail`` in address 15, 98 reference cycles after the request in
``LOCKED``. If it flags, the ring itself is off, the loss-of-lock detector
acts on it as on any window, and the test runs again from the next lock.
``busy`` is high from the request to the result, and ``pass`` and ``fail``
are 0 after reset and from each new request until its result. The flags of
the two test windows never reach the status bits, the monitor reading or the
loss-of-lock detector, so ``locked`` stays high through a test. Because no
window ends during the test windows, a frequency step of more than 1.56 % is
caught up to 98 cycles after it, against 64 cycles outside a test.

4.6 Loss of lock and band moves
-------------------------------

``locked`` falls on a loss of lock. In the narrow gear a loss in phase is
declared on 96 successive decisions of one sign, and a loss in frequency on a
monitor window 1.5 % or more off nominal or on the windows' running count four
ck4 edges or more off. A cycle slip of a ring 0.55 to 1.5 % off is caught 62
to 126 reference cycles after the step, and the ring's own noise in lock
caused no loss in 20 records of 8 us at each corner and ratio (logic bench
around the model, ``slip_steps`` and ``noise_lock`` on the RTL of 6d796ea; the
noise is the ring's
white period jitter from the ISF estimate, 322 to 606 fs a reference cycle).
A first loss in phase drops ``locked`` and falls back into the acquisition
with the gate open and the ring running, and ``locked`` rises again when the
narrow gear returns. In the acquisition four successive runs of 32 or more
also declare a loss in phase, and a second loss before the narrow gear
returns starts a new search with the gate closed. A loss in frequency starts
the search at once. A search stops ``ck_tx`` for about 3 us (model).

While locked, an integral of 56 fine units or more moves the coarse code one
band up, and one below 8 units moves it one band down, once the integral
offset by the band's step lands 2 units clear of the new band's other margin
(10 units or more after a move up, under 54 after a move down); in the bank's
last unit the move is taken anyway. Two bands whose overlap is under the two margins
thus hold the loop in one of them instead of moving to and fro. The loop then
reacquires through the acquisition with the gate open and ``locked`` low. The
step learned at each carry is used for the next move across a carry of the
same length, and at once for a move straight back. After a restart, an integral held at its clamp for two cycles
also moves the band, and where no move serves it starts a new search.

4.7 Requests in every state
---------------------------

A write of a code to addresses 10 to 14 only stores it for the next manual
start, in every state, and never changes the running codes. The following
table gives what each other request does in each state. ``recalibrate`` and a
change of ``sel`` act alike.

========================  ===============================  ===================  ====================  =============================
state                     standby request                  ``recalibrate`` or   ``manual`` set        reference lost
                                                           ``sel``
========================  ===============================  ===================  ====================  =============================
``HOLD``                  a manual start waits, a cold     ``HOLD`` again       manual start on the   not watched, ring held
                          start runs with the gate closed                       next cycle, once
                          and rests in ``STANDBY``                              ``standby`` is clear
``SEARCH`` to ``START``   runs on with the gate closed     ``HOLD``             no effect until the   not watched
and the cold start's                                                            next ``HOLD``
first ``ACQUIRE``
``REFINE``                ``STANDBY`` at its end, or       ``HOLD``             no effect until the   not watched
                          after the band move it must                           next ``HOLD``
                          take, gate closed
``RESUME``, ``WAKE``      ``STANDBY`` at once, before the  ``HOLD``             no effect until the   not watched (``WAKE``: see
                          gate opens, unless a cold start                       next ``HOLD``         section 4.4)
                          settles its band move
``LOCKED``, ``ACQUIRE``   ``STANDBY`` at once, gate        ``HOLD``, gate       no effect until the   ``holdover``, then
after a restart           closed                           closed               next ``HOLD``         ``REALIGN``
``REALIGN``               ``STANDBY`` at once, restart     ``HOLD``             no effect until the   ``holdover`` again, trials
                          presets put back                                      next ``HOLD``         start over
``STANDBY``               stays, and the wake restarts     ``HOLD``, then a     no effect until the   not seen once the dividers
                          when the request clears          cold start that      next ``HOLD``         are held
                                                           rests in standby or
                                                           a manual start that
                                                           waits
``ALARM``                 ``STANDBY`` with ``alarm``       ``HOLD``, then a     a manual start after  not watched
                          high, the wake back to           new start            ``recalibrate``
                          ``ALARM``
========================  ===============================  ===================  ====================  =============================

The following table gives what a self-test request does in each state.

=============================================  ==================================================================
state or event                                 self-test request
=============================================  ==================================================================
``LOCKED``                                     the test runs at once with ``busy`` high, and ``locked`` stays
                                               high
``ALARM``                                      not taken, and a waiting request is dropped when ``alarm`` rises;
                                               ``busy``, ``pass`` and ``fail`` read 0
every other state                              ``busy`` high, the test waits until ``LOCKED`` and then runs
a loss of lock, a band move, a standby         the test is dropped with no result and runs again whole from the
request, a missing reference, ``recalibrate``  next ``LOCKED``
or a change of ``sel`` during the test
a request while ``busy`` is high               not taken, and the test in progress keeps its timing
=============================================  ==================================================================

5 Electrical characteristics
============================

The corners of the following table are those of the specification. Ideal
resistors and capacitors stand in for the kit's, which has none, and spread
20 % either way with the corner. Every net carries 0.15 fF of wire load, which
follows the capacitors. The following table gives the corners.

======  =======  ==========  ===========  =============================
corner  process  supply (V)  temperature  resistors and capacitors
======  =======  ==========  ===========  =============================
tt      tt       0.700       25 C         nominal
ss      ss       0.665       125 C        1.2 times nominal
ff      ff       0.735       -40 C        0.8 times nominal
======  =======  ==========  ===========  =============================

Every row of the specification is given below with its limit, in the order
of the limits file.

.. begin generated: characteristics

The following table is generated by ``make datasheet`` from the signoff run of
commit 645bcfa (2026-12-25). Min and max are taken over the corners at which a
row is judged, and typ is the figure at tt. A row judged at one other corner
gives its figure on the side that its limit bounds.

+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| Parameter                                    | Min     | Typ     | Max    | Unit        | Limit                 | Corners    | Result       | Source         |
+==============================================+=========+=========+========+=============+=======================+============+==============+================+
| lowest frequency, all coarse and fine units  | 2.985   | 4.077   | 5.254  | GHz         | at most 6             | tt, ss, ff | met          | ring bench,    |
| on (range_low)                               |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| highest frequency, all coarse and fine units | 9.064   | 11.9    | 14.84  | GHz         | at least 8            | tt, ss, ff | met          | ring bench,    |
| off (range_high)                             |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| fine range over the largest coarse step      | 1.297   | 1.413   | 1.631  | ratio       | at least 1.2          | tt, ss, ff | met          | ring bench,    |
| (fine_overlap)                               |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| largest detector phase error from its locked | 2.792   | 2.792   | 5.203  | ps          | at most 30            | tt, ss, ff | met          | loop bench,    |
| value, eighth compared edge after the        |         |         |        |             |                       |            |              | schematic      |
| restart through at least the sixteenth, in   |         |         |        |             |                       |            |              |                |
| the loop bench's transistor run              |         |         |        |             |                       |            |              |                |
| (restart_phase)                              |         |         |        |             |                       |            |              |                |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| shortest output pulse, high or low           | 49.21   | 49.44   | 49.53  | % of period | at least 45           | tt, ss, ff | met          | gate bench,    |
| (gate_pulse)                                 |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| lowest duty cycle over the mismatch seeds    | 48.33   | 48.94   | 49.48  | %           | at least 47           | tt, ss, ff | met          | duty bench,    |
| (duty_low)                                   |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| highest duty cycle over the mismatch seeds   | 49.39   | 49.85   | 50.28  | %           | at most 53            | tt, ss, ff | met          | duty bench,    |
| (duty_high)                                  |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| largest frequency error of the monitor       | 0.04783 | 0.04783 | 0.337  | %           | at most 1             | tt, ss, ff | met          | monitor bench, |
| reading (monitor_error)                      |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| a +2 % step is flagged (monitor_step_up)     | 1       | 1       | 1      | flag        | at least 1            | tt, ss, ff | met          | monitor bench, |
|                                              |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| a -2 % step is flagged (monitor_step_down)   | 1       | 1       | 1      | flag        | at least 1            | tt, ss, ff | met          | monitor bench, |
|                                              |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| no flag at the nominal frequency             | 0       | 0       | 0      | flag        | at most 0             | tt, ss, ff | met          | monitor bench, |
| (monitor_quiet)                              |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| cold start to narrow gear (cold_start)       |         |         | 3.068  | us          | at most 4             | ss only    | met          | model bench,   |
|                                              |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| integrated jitter 1 to 100 MHz, an estimate  |         |         | 2.014  | ps rms      | at most 4             | ss only    | met          | model bench,   |
| (jitter)                                     |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| integrated jitter 1 to 100 MHz, an estimate  |         |         | 2.014  | ps rms      | at most 3 (stretch)   | ss only    | met          | model bench,   |
| (jitter_stretch)                             |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| loop bandwidth in the wide gear, detector    | 20.22   | 21.55   | 28.93  | MHz         | at most 25            | tt, ss, ff | missed at ff | model bench,   |
| linearised with the loop's own jitter        |         |         |        |             |                       |            |              | model          |
| (bandwidth_wide)                             |         |         |        |             |                       |            |              |                |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| loop bandwidth in the narrow gear, detector  | 6.943   | 7.055   | 7.629  | MHz         | at most 25            | tt, ss, ff | met          | model bench,   |
| linearised with the loop's own jitter        |         |         |        |             |                       |            |              | model          |
| (bandwidth_narrow)                           |         |         |        |             |                       |            |              |                |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| reference spur from the detector bench with  | -47.59  | -41.02  | -41.02 | dBc         | at most -35 (stretch) | tt, ss, ff | met          | model bench,   |
| the ring's gain (reference_spur)             |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| phase error at the start of the closed-loop  | 48.94   | 51.96   | 52.25  | ps          | at least 40           | tt, ss, ff | met          | loop bench,    |
| run (lock_start)                             |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| largest phase error over the last 16         |         | 2.081   |        | ps          | at most 10            | tt only    | met          | loop bench,    |
| reference cycles, typical corner             |         |         |        |             |                       |            |              | schematic      |
| (lock_typical)                               |         |         |        |             |                       |            |              |                |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| largest phase error over the last 16         | 2.054   | 2.081   | 4.162  | ps          | at most 10            | tt, ss, ff | met          | loop bench,    |
| reference cycles (lock_corners)              |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| oscillator cycles per reference cycle that   | 0       | 0       | 0      | cycles      | at most 0             | tt, ss, ff | met          | loop bench,    |
| differ from the ratio, in lock (lock_count)  |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| fine-code corrections whose direction        | 0       | 0       | 0      | updates     | at most 0             | tt, ss, ff | met          | loop bench,    |
| opposes the detector decision that caused    |         |         |        |             |                       |            |              | schematic      |
| them (lock_sign)                             |         |         |        |             |                       |            |              |                |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| supply power at 8.0 GHz in lock (power)      |         | 0.7572  |        | mW          | at most 20            | tt only    | met          | loop bench,    |
|                                              |         |         |        |             |                       |            |              | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| model against transistors on the phase-step  | 16.5    | 16.5    | 30.67  | %           | at most 20            | tt, ss, ff | missed at ss | loop bench,    |
| response (model_agreement)                   |         |         |        |             |                       |            | and ff       | schematic      |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| failed checks of the self-checking bench,    |         | 0       |        | checks      | at most 0             | tt only    | met          | logic bench,   |
| model in the loop (logic_bench)              |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| outputs unknown after reset in Icarus        |         | 0       |        | outputs     | at most 0             | tt only    | met          | logic bench,   |
| (logic_reset)                                |         |         |        |             |                       |            |              | model          |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| violations after detailed routing in the     |         | 0       |        | violations  | at most 0             | tt only    | met          | flow bench,    |
| stock flow (flow_routing)                    |         |         |        |             |                       |            |              | stock flow     |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| worst setup slack, slow corner, 5 % derate   |         | 131.7   |        | ps          | at least 0            | tt only    | met          | flow bench,    |
| (slack_slow_setup)                           |         |         |        |             |                       |            |              | stock flow     |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| worst hold slack, slow corner, 5 % derate    |         | 42.93   |        | ps          | at least 0            | tt only    | met          | flow bench,    |
| (slack_slow_hold)                            |         |         |        |             |                       |            |              | stock flow     |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| worst setup slack, fast corner, 5 % derate   |         | 223.8   |        | ps          | at least 0            | tt only    | met          | flow bench,    |
| (slack_fast_setup)                           |         |         |        |             |                       |            |              | stock flow     |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+
| worst hold slack, fast corner, 5 % derate    |         | 18.45   |        | ps          | at least 0            | tt only    | met          | flow bench,    |
| (slack_fast_hold)                            |         |         |        |             |                       |            |              | stock flow     |
+----------------------------------------------+---------+---------+--------+-------------+-----------------------+------------+--------------+----------------+

The following rows are judged at one corner only:

* ``cold_start``, ``jitter`` and ``jitter_stretch`` at ss, because the
  specification names the slow corner.
* ``lock_typical`` at tt, because the first release locks at the typical
  corner.
* ``power`` at tt, because the specification names the typical corner.
* ``logic_bench`` and ``logic_reset`` at tt, because logic simulation has no
  analog corner.
* ``flow_routing``, ``slack_slow_setup``, ``slack_slow_hold``,
  ``slack_fast_setup`` and ``slack_fast_hold`` at tt, because the flow runs once
  and times its own slow and fast corners.

.. end generated: characteristics

The block rows were made in ngspice on the schematics with the ASAP7 models,
with junction areas and perimeters on every transistor and the estimated
wire load on every net. The ring bench releases the loaded ring at each end of
its banks and at the codes near 8.0 GHz, and within one release a run it moves
the code lines through fine 0 and fine 64 at every coarse code whose band meets
6.0 to 8.0 GHz; fine_overlap is the smallest of those bands' fine range over
the step to the next code. The gate bench sweeps the enable
across a period, and the duty bench runs the nominal circuit and 20 fixed
mismatch seeds. The monitor bench runs the counter front end on transistors
with the monitor's RTL in ``d_cosim``, from a source impedance at 2.0 GHz and
2 % either side.

The loop rows come from one run of the loop bench a corner at ratio 32, from
one set of block fits. The settling run (``lock_start``, ``lock_typical``,
``lock_corners``) has the reference buffer, the retimer and the detector on
transistors, the ring and the dividers behavioural with the fitted numbers,
and the filter's RTL in ``d_cosim``. It starts from standby about 50 ps late
and runs 180 reference cycles. The transistor run (``lock_count``,
``power``, ``restart_phase``, ``model_agreement``) has every analog block on
transistors and the whole logic in ``d_cosim``. It starts as a manual start
from the codes of the logic's own calibration, takes a reference phase step,
locks, and then enters standby and restarts. ``lock_sign`` counts over both
runs. ``model_agreement`` compares the transistor run's response to the step
with the model's own loop from the same state.

The model rows are model figures. The model bench fits the loop model's
blocks from transistor block runs at the corner, and measures the ring's
impulse sensitivity from charge kicks and its device noise from ``.noise`` at
bias points over the cycle, with the noise of the reference buffer and the
detector. Random jitter and phase noise are estimates from these simulated
sensitivities and device noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The reference in them is
assumed at -150 dBc/Hz flat. The cold start is the logic's RTL in Icarus
around the model. The logic rows come from the logic bench, which closes the
RTL in Icarus under cocotb around the model of every corner. The flow rows
come from the kit's stock OpenROAD flow on the logic (section 7).

6 Power
=======

The following table gives the supply power at 8.0 GHz in three nested
measurements, at the code nearest 8.0 GHz or at the lock code, and the
logic's estimate. The analog figures come from the schematics, and the
logic's from the routed netlist of the stock flow.

================================================  ========  =====  =====  ==========================================
part                                              tt        ss     ff     run
================================================  ========  =====  =====  ==========================================
ring alone, its own supply (mW)                   0.603     0.409  0.907  floor run of ``make ring-noise-check``,
                                                                          2026-12-22, commits in ``doc/runs``
ring with div4 and two div4 loads, clock gate,    0.736     0.533  1.054  ring bench, signoff run of cb83bd4,
output buffer and 10 fF (mW)                                              2026-12-23
every analog block, closed loop in lock (mW)      0.757     0.551  1.084  loop bench transistor run, signoff run of
                                                                          cb83bd4, 2026-12-23
logic at 250 MHz, estimate (mW)                             4.27   6.93   flow bench, signoff run of 645bcfa, default
                                                                          switching activity, at the kit's slow
                                                                          and fast corners
================================================  ========  =====  =====  ==========================================

The ring takes 74 to 84 % of the analog power. By difference of the
first two rows, div4, the clock gate and the output buffer with their loads
take 0.12 to 0.15 mW. The reference buffer, the retimer, the detector, div678
and the counter front end add 0.02 to 0.03 mW beyond the two div4 loads that
stand for div678 and the counter in the ring bench. The architecture's
budget for the analog blocks is 6 mW, and the specification's limit is
20 mW.

7 Logic implementation
======================

The logic is taken through the kit's stock OpenROAD flow for ASAP7 by one
script (``make flow``), from the same RTL as the logic bench, with its clocks
at 4000 ps, ``clk_div`` asynchronous to ``clk_ref``, and a 5 % derate. Its
route violations and its setup and hold slack at the kit's slow and fast
corners are rows of section 5. The following table gives the rest of the
routed logic's figures from the flow bench of the same signoff run, from the
routed netlist with the parasitics that the flow extracted. The power is the
flow's estimate from its default switching activity, not from a workload.

=====================================  ==========  ==========
figure                                 slow        fast
=====================================  ==========  ==========
power, estimate (mW)                   4.27        6.93
standard-cell area (um²)               1071.4
standard cells, taps and ties among    9568
them
die (um)                               50 by 50
=====================================  ==========  ==========

The routed logic is shown in ``doc/img/logic_routed.png`` (section 9), and
``doc/logic.rst`` section 11 gives the constraints and the flow's settings.

8 Operating limits
==================

8.1 Supply and temperature
--------------------------

The ring runs from the core supply without a regulator, so its frequency
follows the supply at 0.108 to 0.141 % a millivolt and the temperature at
-0.098 to -0.108 % a kelvin. The loop corrects the ring only through its fine
bank, and the narrow gear moves 1/64 fine unit a cycle. The supply must
therefore be quiet. The following table gives the largest supply step and the
fastest temperature ramp that each gear holds without a loss of lock, over
tt, ss and ff at ratio 32.

=================================================  ==============  ============  ==================
limit                                              narrow gear     wide gear     acquisition
=================================================  ==============  ============  ==================
supply step held (mV)                              0.155 to 0.191  0.32 to 0.50  2.05 to 2.27
temperature ramp held (K/us)                       0.79 to 0.97    1.48 to 1.94  above 3.06 to 3.73
=================================================  ==============  ============  ==================

The following table gives the other limits, over tt, ss and ff.

====================================================  ===================================================
limit                                                 figure
====================================================  ===================================================
supply step recovered without a search                0.98 to 1.17 mV at ratio 32, 0.82 mV at worst (tt,
                                                      ratio 24), with up to 567 ps of phase error
supply change over standby within the restart row     0.38 mV at ratio 32, 0.34 mV at worst (ss, ratio 24)
temperature change over standby within the row        0.47 K at ratio 32, 0.44 K at worst (ss, ratio 24)
phase hit of a band move in tracking                  24.4 to 183.1 ps, narrow gear back in 103 to 207
                                                      cycles
====================================================  ===================================================

These are model figures from ``make limits`` at commit 645bcfa, run on
2026-12-25, with the block fits of each corner and the sequencer's RTL
around the model where the sequencer decides. ``doc/limits.rst`` gives them
at every corner and ratio.

8.2 Doubled ring wire load
--------------------------

No analog block is drawn, so the gated ring's wire load was doubled to stand
in for its layout. The following table gives the rows whose margin moved most
or that miss at the doubled load, beside the figure at the estimated load.

================  ======  ============  =======================  =======================  ======
row               corner  limit         estimated wire load      doubled ring wire load   at 2
================  ======  ============  =======================  =======================  ======
fine_overlap      tt      at least 1.2  1.552                    1.306                    met
fine_overlap      ss      at least 1.2  1.388                    1.137                    missed
fine_overlap      ff      at least 1.2  1.829                    1.584                    met
bandwidth_wide    tt      at most 25    21.55 MHz                28.05 MHz                missed
bandwidth_wide    ff      at most 25    28.93 MHz                19.74 MHz                met
model_agreement   tt      at most 20    16.28 %                  32.23 %                  missed
model_agreement   ss      at most 20    30.67 %                  18.82 %                  met
model_agreement   ff      at most 20    28.45 %                  22.52 %                  missed
reference_spur    ss      at most -35   -41.06 dBc               -37.17 dBc               met
restart_phase     tt      at most 30    2.76 ps                  3.59 ps                  met
================  ======  ============  =======================  =======================  ======

The runs at the doubled load are ``signoff sim`` runs of every bench at
``ring_wire = 2`` on 2026-12-22 and 2026-12-23 (``make wire-report``), and the
figures at the estimated load come from the signoff run of dc47ee1
(2026-12-23). They are schematic figures, and model figures for the model
rows. ``doc/wire_loads.rst`` gives every row and the commit of each run.

8.3 Output load
---------------

``ck_tx`` meets its rows with 10 fF at the buffer. The following table gives
the shortest ``ck_tx`` pulse over the gate bench's enable sweep and the lowest
duty cycle over the duty bench's nominal run and 20 mismatch seeds, with the
transmitter's pin behind minimum-width M4 (row limits 45 % and 47 %).

==========  =========  =====================  =====================
route (um)  load (fF)  shortest pulse (%),    lowest duty (%),
                       tt / ss / ff           tt / ss / ff
==========  =========  =====================  =====================
none        10         49.44 / 49.21 / 49.53  48.98 / 48.35 / 49.52
10          20         49.09 / 48.31 / 49.37  48.64 / 47.42 / 49.37
50          20         46.35 / 39.23 / 48.88  48.09 / 45.75 / 49.22
10          40         48.37 / 44.87 / 49.20  48.01 / 45.20 / 49.21
50          40         34.18 / 11.17 / 45.11  46.87 / 42.37 / 48.85
==========  =========  =====================  =====================

A 20 fF pin may therefore sit up to 10 um of M4 from the buffer. A longer
route or a 40 fF pin needs a repeater at the transmitter or a stronger output
buffer. The highest duty cycle stays within its row at every load. These are
schematic figures from ``make load-report`` at commit 756691f, run on
2026-12-22, and ``doc/limits.rst`` section 6 gives every margin.

9 Plots
=======

The ring's frequency against its coarse code at fine code 0 is shown below at
tt, ss and ff, with the lowest frequency of every unit on. It was drawn by
``python3 -m lickstart.plots tuning-corners`` from the ring bench of the
signoff run of cb83bd4 (2026-12-23, schematic).

.. figure:: img/ring_tuning.png

   Ring tuning at tt, ss and ff

The lock transient is the tt loop bench of the same signoff run, drawn by
``python3 -m lickstart.plots lock``. It shows the settling run, then the
transistor run's response to its reference step beside the model's own loop
through the same step, and the restart after standby (schematic, the model
curve from the model).

.. figure:: img/lock_transient.png

   Lock transient at tt

The restart transient gives the phase error after the restart from standby,
less its locked value, on every compared edge of the loop bench's transistor
run at tt, ss and ff. The compared edges 8 to 16 that ``restart_phase``
judges and its 30 ps limit are marked. It was drawn by ``python3 -m
lickstart.plots restart`` from the same signoff run (schematic).

.. figure:: img/restart_transient.png

   Restart from standby at tt, ss and ff

The narrow gear's output phase noise by source is shown at each corner,
drawn by ``python3 -m lickstart.plots noise`` from the model bench of the same
signoff run. These are model estimates from simulated sensitivities and
device noise, with the reference assumed at -150 dBc/Hz.

.. figure:: img/phase_noise_tt.png

   Phase noise by source at tt (estimate)

.. figure:: img/phase_noise_ss.png

   Phase noise by source at ss (estimate)

.. figure:: img/phase_noise_ff.png

   Phase noise by source at ff (estimate)

``make datasheet-plots RUN=<signoff folder>`` draws the plots above from one
signoff run.

.. figure:: img/logic_routed.png

   Routed logic from the stock flow, layers M3 to M7 (flow bench of the signoff run of ed63338)

The leaf cells' schematic sheets are shown below: the ring's NAND stage, the
fine bank unit, the detector's sense amplifier, the first TSPC stage of div4
and the clock gate's latch.

.. figure:: img/sheet_ring_nand.png

   Ring stage (``ring_nand``)

.. figure:: img/sheet_ring_fine.png

   Fine bank unit (``ring_fine``)

.. figure:: img/sheet_bbpd_sa.png

   Detector sense amplifier (``bbpd_sa``)

.. figure:: img/sheet_div4_tspc1.png

   div4 TSPC stage (``div4_tspc1``)

.. figure:: img/sheet_ckgate_latch.png

   Clock gate latch (``ckgate_latch``)

10 Open items
=============

Every item not met or not built stands in ``signoff/pending``. The following
tables state them in its groups, each with its best figure and its reason.

10.1 Specification rows
-----------------------

The following rows of the specification are not met.

=====================  ===============================  =========================================================
row                    best figure                      reason
=====================  ===============================  =========================================================
``model_agreement``    30.67 % at ss against 20 %       at ss the detector in the loop switched at about -3.2 ps
                       (tt 16.50, ff 27.99), the best   of error against the -1.51 ps fitted from its own bench,
                       of three attempts                so the model reached the narrow gear seven edges earlier,
                                                        and in the wide gear the transistors slewed faster than
                                                        the model
``bandwidth_wide``     28.93 MHz at ff against 25 MHz   the wide gear's bandwidth depends on where the lock code
                       (tt 21.55, ss 20.23)             falls within a fine unit (18.9 to 29.7 MHz at ff), and no
                                                        register setting tried meets it everywhere with the
                                                        present phase margin
=====================  ===============================  =========================================================

These figures come from the signoff run of ed63338 (2026-12-24), and the
runs of ef12fe5, 31127bb, cb83bd4, dc47ee1 and 623402a gave 30.67 % at ss and 28.93 MHz at ff as well
(schematic, ``bandwidth_wide`` a model figure).

10.2 Project targets
--------------------

CI's time stays open (``ci_minutes``). The whole ``.ci/run`` of cb83bd4 on a
clean clone, with the flow bench and its fault, took 46.7 minutes and 306
processor minutes on 8 cores, inside the target of 75 minutes. That of
ed63338 took 98.0 minutes and 618 processor minutes on a machine whose
ngspice ran 33 to 39 us a transistor and step, and that of 31127bb 116.9
minutes on the same machine at 39 to 46 us, both inside the limit of 120. The longest paths are the loop bench's transistor run at tt and then
the flow fault's flow on three threads.

10.3 Doubled ring wire load
---------------------------

The following rows miss at ``ring_wire = 2`` though they meet at the
estimated load, in the runs of section 8.2 (schematic, ``bandwidth_wide`` a
model figure).

=============================  ==============================  ========================================================
item                           best figure                     reason
=============================  ==============================  ========================================================
``ring_wire_fine_overlap``     1.012 at ss, 1.141 at tt        the doubled load of the coarse slices raises each band's
                               against 1.2                     step, and a wider fine range or smaller slices re-size
                                                               the ring (``make wire-ring`` at 951383d)
``ring_wire_bandwidth_wide``   28.05 MHz at tt against 25 MHz  the lock code moves within its fine unit, the cause of
                                                               ``bandwidth_wide``
``ring_wire_model_agreement``  32.23 % at tt against 20 %      the model reached the narrow gear on compared edge 23
                                                               and the transistors on edge 26, the mechanism of
                                                               ``model_agreement``
=============================  ==============================  ========================================================

10.4 Output load
----------------

The following loads of ``ck_tx`` miss their rows in the runs of section 8.3
(schematic).

=====================  ===============================================  ================================================
item                   best figure                                      reason
=====================  ===============================================  ================================================
``ck_tx_load_20ff``    every row met behind 10 um, but behind 50 um at  the route and load alone give a first pulse of
                       ss a shortest pulse of 39.23 % and a lowest      44.06 % at ss from an ideal source, so no buffer
                       duty of 45.75 %                                  meets it, and a repeater is needed
``ck_tx_load_40ff``    behind 10 um at ss a shortest pulse of 44.87 %   the buffer's rise slows more than its fall at
                       and a lowest duty of 45.20 %, and behind 50 um   40 fF and costs 1.61 % of duty at ss
                       misses at tt and ss
=====================  ===============================================  ================================================

10.5 Noise model
----------------

The ring's impulse sensitivity is read within four periods of each kick, so a
slow state of the ring is missing from the estimate
(``ring_noise_slow_state``). At ss the transient-noise check (``make
ring-noise-check``, 2026-12-22, schematic, estimates from device noise) gave
20 to 30 % more accumulated jitter variance than the estimate over 20 to 100
cycles. Reading the kicks over hundreds of cycles would lengthen the model
bench.

10.6 Logic
----------

The following cases of the logic bench are listed misses, and three
weaknesses were found outside the bench and have no case now. They are model
figures. The listed misses come from the whole-bench run of fc2d780
(``doc/logic.rst`` section 10.4), and the weaknesses from runs of the band
search's sweep driver at fc2d780 and of a search build that was not kept
(design notes, logic 30).

===========================  ===================================================  ==============================================
item                         outcome                                              reason
===========================  ===================================================  ==============================================
``logic_supply_step``        a supply step of 5 mV ends in a search at every      5 mV slips cycles; 1 mV at tt recovered in the
                             corner                                               run of fc2d780 but lies past the 0.98 mV limit
                                                                                  and depends on where the step falls
``logic_ring_shift``         a ring shift of 0.5 % over 40 cycles of standby or   neither the wide gear after a wake nor the
                             of a missing reference ends in a search at tt and    acquisition after the reference's return
                             ss                                                   covers 20 fine units before 96 decisions of
                                                                                  one sign
``logic_track_clamp_cycle``  a band move with a step read 7 units high cycled     each narrow gear clears the count of clamp
                             between two bands with no bound                      moves
``logic_search_bank_end``    a lock code within about 5 units of either end of    the acquisition's mean sits 2.6 units above
                             the bank ends in ``alarm``, and one cold start of    its integral; the bank's ends lie far outside
                             ``wide_step_cold_ss_cold`` whose search read a step  6.0 to 8.0 GHz, a band's end does not
                             of 66 units for 56.5
``logic_gain_register``      ``fine_gain`` at a quarter or twice its reset value  the cold start's ``ACQUIRE`` has no bound of
                             left 5 of 126 cold starts with no lock and no alarm  its own
===========================  ===================================================  ==============================================

10.7 Corner crossings
---------------------

The ring bench's band sweep at the crossings of ``make crossings`` at 951383d
(``doc/runs/crossings.rst``) found the following miss (schematic).

==============================  ===============================  ======================================================
item                            best figure                      reason
==============================  ===============================  ======================================================
``ring_crossing_fine_overlap``  1.149 at ss, 0.665 V and -40 C   the fine range's share falls towards 6 GHz faster than
                                against 1.2 (coarse 50); 1.235   the coarse step's; three fins of capacitor a coarse
                                with three fins a unit           unit gave 1.235 but worsened ``model_agreement`` at ss
                                                                 from 30.7 to 103.4 %, so the ring is as it was
==============================  ===============================  ======================================================
