* ---------------------------------------------------------------------------
* outbuf.sp  clock output buffer
* ---------------------------------------------------------------------------
.subckt outbuf in out vdd vss
xpre in  mid vdd vss  outbuf_pre  $ fan-out 1.5 from the gate inverter
xdrv mid out vdd vss  outbuf_drv  $ fan-out 2, then 10 fF at fan-out 1.7, so out follows in
.ends outbuf
