* ---------------------------------------------------------------------------
* tx_route.sp  ck_tx routes to the transmitter clock pin
* ---------------------------------------------------------------------------
* Minimum-width M4 (24 nm) in five pi sections. The layer values are those of
* the OpenROAD flow platform for ASAP7 (setRC.tcl): 20.3083 ohm and 0.189434 fF
* a micrometre.

* ---------------------------------------------------------------------------
* 50 um
* ---------------------------------------------------------------------------
.subckt tx_route near far vss

* series resistance
r1 near n1  {203.083*rscale}     $ 10 um at 20.3083 ohm/um
r2 n1   n2  {203.083*rscale}
r3 n2   n3  {203.083*rscale}
r4 n3   n4  {203.083*rscale}
r5 n4   far {203.083*rscale}

* shunt capacitance
c0 near vss {0.94717f*cscale}    $ half a section, 5 um at 0.189434 fF/um
c1 n1   vss {1.89434f*cscale}    $ two half sections meet, 10 um
c2 n2   vss {1.89434f*cscale}
c3 n3   vss {1.89434f*cscale}
c4 n4   vss {1.89434f*cscale}
c5 far  vss {0.94717f*cscale}
.ends tx_route

* ---------------------------------------------------------------------------
* 10 um
* ---------------------------------------------------------------------------
.subckt tx_route_short near far vss

* series resistance
r1 near n1  {40.6166*rscale}     $ 2 um at 20.3083 ohm/um
r2 n1   n2  {40.6166*rscale}
r3 n2   n3  {40.6166*rscale}
r4 n3   n4  {40.6166*rscale}
r5 n4   far {40.6166*rscale}

* shunt capacitance
c0 near vss {0.189434f*cscale}   $ half a section, 1 um at 0.189434 fF/um
c1 n1   vss {0.378868f*cscale}   $ two half sections meet, 2 um
c2 n2   vss {0.378868f*cscale}
c3 n3   vss {0.378868f*cscale}
c4 n4   vss {0.378868f*cscale}
c5 far  vss {0.189434f*cscale}
.ends tx_route_short
