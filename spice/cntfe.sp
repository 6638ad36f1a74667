* ---------------------------------------------------------------------------
* cntfe.sp  Johnson counter front end on ck4
* ---------------------------------------------------------------------------
.subckt cntfe ck4 clr count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* clock and clear
xck   ck4 cki vdd vss                             cntfe_ckbuf   $ 2-fin input, the eight stages stay off ck4
xclr  clr clrb vdd vss                            cntfe_clrbuf  $ 2 fins for 24 clear inputs

* stages
xff0  cki q7b    vdd clrb clrb count0 q0b vdd vss cnt_dff       $ inverted feedback from the last stage
xvote q0b q1b count4 d1 vdd vss                   cntfe_vote    $ majority input makes the count self-correcting
xff1  cki d1     vdd clrb clrb count1 q1b vdd vss cnt_dff       $ shared counter flip-flop
xff2  cki count1 vdd clrb clrb count2 q2b vdd vss cnt_dff       $ shared counter flip-flop
xff3  cki count2 vdd clrb clrb count3 q3b vdd vss cnt_dff       $ shared counter flip-flop
xff4  cki count3 vdd clrb clrb count4 q4b vdd vss cnt_dff       $ shared counter flip-flop
xff5  cki count4 vdd clrb clrb count5 q5b vdd vss cnt_dff       $ shared counter flip-flop
xff6  cki count5 vdd clrb clrb count6 q6b vdd vss cnt_dff       $ shared counter flip-flop
xff7  cki count6 vdd clrb clrb count7 q7b vdd vss cnt_dff       $ shared counter flip-flop
.ends cntfe
