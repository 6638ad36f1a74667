* ---------------------------------------------------------------------------
* bbpd.sp  bang-bang phase detector
* ---------------------------------------------------------------------------
.subckt bbpd clk d q qb vdd vss
xbuf d dsa vdd vss bbpd_dbuf              $ two inverter delays cancel the sampling aperture
xref ref vdd vss bbpd_ref                 $ vdd/2 from matched diodes, no static path through d
xsa  clk dsa ref sn rn vdd vss bbpd_sa    $ decides on the rising clk edge
xsr  sn rn q qb vdd vss bbpd_sr           $ holds the decision through clk low
.ends bbpd
