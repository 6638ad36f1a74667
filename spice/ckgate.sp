* ---------------------------------------------------------------------------
* ckgate.sp  glitch-free clock gate
* ---------------------------------------------------------------------------
.subckt ckgate ck en gck vdd vss

* enable retiming
xclock  ck      ckb    vdd vss                 ckgate_clkinv  $ one inverse clock, so the three latches switch together
xmaster en      ckb    ck     sample  vdd vss  ckgate_latch   $ open while ck is low
xslave  sample  ck     ckb    retimed vdd vss  ckgate_latch   $ open while ck is high, so en is sampled on the rising edge
xhold   retimed ckb    ck     enable  vdd vss  ckgate_latch   $ open while ck is low, so enable never moves during a high phase

* clock path
xnand   ck      enable gateb  vdd vss          ckgate_nand    $ ck on the top device of the stack for the faster edge
xinv    gateb   gck    vdd    vss              ckgate_inv     $ gck = ck and enable
.ends ckgate
