* ---------------------------------------------------------------------------
* refbuf.sp  reference clock buffer
* ---------------------------------------------------------------------------
.subckt refbuf in out vdd vss
xin  in  mid vdd vss refbuf_in     $ small input load on the reference net
xdrv mid out vdd vss refbuf_drv    $ fan-out 2.7 from the input stage
.ends refbuf
