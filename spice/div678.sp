* ---------------------------------------------------------------------------
* div678.sp  6/7/8 counter with preset
* ---------------------------------------------------------------------------
.subckt div678 ck4 rel sel1 sel0 start2 start1 start0 div vdd vss

* preset and modulus logic
xpre  rel start2 start1 start0 setb2 clrb2 setb1 clrb1 setb0 clrb0 vdd vss div678_preset $ minimum size, static in standby
xnext q2 q1 q0 q2b q1b sel1 sel0 d2 d1 d0 vdd vss                          div678_next   $ minimum size, a whole ck4 period to settle

* state, clocked straight from ck4 for the shortest clock to div
xff2  ck4 d2 setb2 clrb2 vdd q2 q2b vdd vss                                cnt_dff       $ state MSB, sets div
xff1  ck4 d1 setb1 clrb1 vdd q1 q1b vdd vss                                cnt_dff       $ shared counter flip-flop
xff0  ck4 d0 setb0 clrb0 vdd q0 q0b vdd vss                                cnt_dff       $ shared counter flip-flop

* output
xout  rel q2 q2b div vdd vss                                               div678_out    $ arming latch hides a held high half, 4-fin driver
.ends div678
