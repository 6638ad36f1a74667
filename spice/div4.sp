* ---------------------------------------------------------------------------
* div4.sp  TSPC divide-by-4 with a preset start state
* ---------------------------------------------------------------------------
.subckt div4 ck rel start1 start0 q vdd vss
xctl    rel start1 start0 hold start1_n start0_n vdd vss  div4_ctl     $ one hold line for every preset device
xfirst  ck rel hold start0_n a vdd vss                      div4_tspc1   $ ck held low, so only a needs a preset
xsecond a rel hold start1 start1_n start0 b vdd vss         div4_tspc2   $ a may be held high, so node1 and node2 are preset too
xout    b hold q vdd vss                                    div4_out     $ masks b until it has been low once after release
.ends div4
