* ---------------------------------------------------------------------------
* cntfe.sp  Johnson counter front end on ck4
* ---------------------------------------------------------------------------
.subckt cntfe ck4 clr count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* clock
xck   ck4 cki vdd vss                   cntfe_ckbuf  $ 2-fin input, the eight stages stay off ck4

* stages
xff0  cki q7b    clr count0 q0b vdd vss cntfe_dff    $ inverted feedback from the last stage
xvote q0b q1b count4 d1 vdd vss         cntfe_vote   $ majority input makes the count self-correcting
xff1  cki d1     clr count1 q1b vdd vss cntfe_dff
xff2  cki count1 clr count2 q2b vdd vss cntfe_dff
xff3  cki count2 clr count3 q3b vdd vss cntfe_dff
xff4  cki count3 clr count4 q4b vdd vss cntfe_dff
xff5  cki count4 clr count5 q5b vdd vss cntfe_dff
xff6  cki count5 clr count6 q6b vdd vss cntfe_dff
xff7  cki count6 clr count7 q7b vdd vss cntfe_dff
.ends cntfe
