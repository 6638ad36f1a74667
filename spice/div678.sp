* ---------------------------------------------------------------------------
* div678.sp  6/7/8 counter with preset
* ---------------------------------------------------------------------------
.subckt div678 ck4 rel sel1 sel0 start2 start1 start0 div vdd vss

* preset and modulus logic
xpre  rel start2 hold hold_n start2_n vdd vss           div678_preset $ hold_n rises after hold falls
xnext q2 q1 q0 q2b q1b q0b sel1 sel0 d2 d1 d0 vdd vss   div678_next   $ minimum size, a whole ck4 period to settle

* state, clocked straight from ck4 for the shortest clock to div
xff2  ck4 d2 hold hold_n start2_n q2 q2b vdd vss        div678_dff    $ state MSB, sets div; held q2 is start2
xff1  ck4 d1 hold hold_n start1 q1 q1b vdd vss          div678_dff    $ held q1 is not start1
xff0  ck4 d0 hold hold_n start0 q0 q0b vdd vss          div678_dff    $ held q0 is not start0

* output
xout  rel q2 q2b div vdd vss                            div678_out    $ arming latch hides a held high half, 4-fin driver
.ends div678
