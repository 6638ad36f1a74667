* ---------------------------------------------------------------------------
* retimer.sp  release flip-flops and delay trim
* ---------------------------------------------------------------------------
.subckt retimer ref run_ring run_div trim4 trim3 trim2 trim1 trim0 rel_ring rel_div vdd vss

* release flops
xflop_ring run_ring ref ring_q  vdd vss retimer_dff    $ static, standby lasts microseconds
xflop_div  run_div  ref rel_div vdd vss retimer_dff    $ drives the divider rel inputs directly, so rel_div comes first

* delay trim
xdrive ring_q ramp vdd vss retimer_trim_drv                        $ resistor-limited rise, so the step follows R times C
xbank  ramp trim4 trim3 trim2 trim1 trim0 vss retimer_trim_bank    $ 31 equal units grouped 16-8-4-2-1, monotonic by construction
xsense ramp rel_ring vdd vss retimer_sense                         $ balanced trip point, 4-fin output for a sharp edge

.ends retimer
