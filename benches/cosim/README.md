# Closed-loop co-simulation

## 1 Design

The closed loop runs in ngspice with everything digital or behavioural in one Icarus image, `loop_cosim`, loaded by a single d_cosim instance (`simulation="ivlng"`). ngspice can run only one Icarus simulation per process, so the product loop filter (`lickstart_filter`) and the behavioural models of refbuf, retimer, ring, div4, div678 and bbpd share that image. Any subset of the six blocks can be behavioural. A block that is not behavioural is expected on transistors in the deck, and the wrapper then reads its output from the matching adc_bridge input.

The image is built with `iverilog -g2012 -s loop_cosim` from `beh/beh_params.sv`, the five model files in `beh/` (div4 and div678 share `beh/divider.sv`), `rtl/lickstart_filter.sv` and `benches/cosim/loop_cosim.sv`, in that order, into `build/cosim/loop_cosim.vvp`. Every model reads its numbers from a parameter file and works in real time to 1 fs.

## 2 Ports

The Icarus shim moves at most 32 bits per port, so the wrapper has one input vector and three output vectors. Ports keep their declared order, and the first node of each XSPICE list goes to the most significant bit of its vector. The inputs are listed below in XSPICE order.

| bit | input | used when |
|-----|-------|-----------|
| in[11] | rst_n | always (filter reset, active low) |
| in[10] | preset | always (filter preset) |
| in[9] | run_ring | always (retimer and filter `run`) |
| in[8] | run_div | always |
| in[7] | raw reference | refbuf behavioural |
| in[6] | clk_ref | refbuf on transistors |
| in[5] | early | bbpd on transistors |
| in[4] | rel_ring | retimer on transistors |
| in[3] | rel_div | retimer on transistors |
| in[2] | ck | ring on transistors |
| in[1] | ck4 | div4 on transistors |
| in[0] | div | div678 on transistors |

The outputs follow in XSPICE order. `fine_high` carries fine63 to fine32 and `fine_low` fine31 to fine0.

| bit | output | driven when |
|-----|--------|-------------|
| out[9] | clk_ref | refbuf behavioural and retimer or bbpd on transistors |
| out[8] | rel_ring | retimer behavioural and ring on transistors |
| out[7] | rel_div | retimer behavioural and div4 or div678 on transistors |
| out[6] | ck | ring behavioural and div4 on transistors |
| out[5] | ck4 | div4 behavioural and div678 on transistors |
| out[4] | div | div678 behavioural and bbpd on transistors |
| out[3] | early | shown only (the filter reads it inside) |
| out[2:1] | prop[1:0] | ring on transistors |
| out[0] | narrow | shown only |
| fine_high, fine_low | fine[63:0] | ring on transistors |

An output that is not driven stays low, because every output event ends an ngspice time step. `+show` drives an output for observation or for a transistor block outside the loop (ckgate reading ck, cntfe reading ck4).

The filter's `run` is run_ring itself, as the retimer samples it. The decision of the release edge is therefore dropped, and the first divided edge after release is the first decision used.

## 3 Run options

Options are plusargs in `sim_args`. A colon separates the name from the value and the items of a list, because ngspice rewrites `=` and `,` inside the strings of a `.model` line. The options are these.

| plusarg | value | default |
|---------|-------|---------|
| +params:FILE | parameter file | required |
| +beh:LIST | behavioural blocks from refbuf, retimer, ring, div4, div678, bbpd, or `none` | required |
| +show:LIST | outputs to drive in any case, from the names in section 2 | none |
| +out_advance:SECONDS | time by which a driven output is placed ahead of model time | required |
| +in_lag:SECONDS | time by which a bridged input arrives after its analog crossing | required |
| +trace:FILE | cycle trace | no trace |

An unknown block or output name, a missing option, an unknown, repeated or missing parameter, or a malformed number stops the run with `$fatal`. Under ngspice the run then continues to its end with frozen logic, and the `FATAL` line in the log fails it.

`out_advance` should be the d_cosim `delay` plus half the dac_bridge edge, so that a bridged edge crosses half supply at model time. `in_lag` should be the adc_bridge delay. Every model delay must be at least the advance plus the lag of its input.

## 4 Parameter file

Each line holds a name and its value, or 32 values for `ret_trim_s`. A `#` starts a comment. Times are in seconds and frequencies in Hz. `tests/cases/beh_typical.params` is a typical example at 8.0 GHz. The names are listed below.

| name | meaning |
|------|---------|
| ref_delay_s | raw reference to clk_ref, both edges |
| ret_tcq_s | clk_ref rise to rel_div |
| ret_trim_s | clk_ref rise to rel_ring for trim codes 0 to 31 |
| ret_trim_code | trim code of the run |
| ring_start_s | rel_ring rise to the first ck rise |
| ring_first_extra_s | first period less the running period |
| ring_f0_hz, ring_kfine_hz, ring_kfine2_hz, ring_kprop0_hz, ring_kprop1_hz | f = f0 + kfine u + kfine2 u² + kprop0 prop[0] + kprop1 prop[1], u the number of fine units on |
| div4_tcq_s, div4_k0 | ck rise to ck4 rise, and the ck edge (1 to 4) of the first ck4 rise |
| div678_tcq_s, div678_m0, div678_modulus | ck4 rise to div rise, the ck4 edge of the first div rise, and the modulus (6 to 8) |
| pd_offset_s, pd_tcq_s | detector threshold after the clk_ref edge, and clk_ref rise to early |
| integ_init, ki_acquire, ki_wide, ki_narrow, prop_acquire, prop_wide, prop_narrow, acquire_changes, gear_changes, narrow_force | filter register fields, as integers |

## 5 Model behaviour

The refbuf copies both raw reference edges to clk_ref after `ref_delay_s`. On each clk_ref rise the retimer copies run_div to rel_div after `ret_tcq_s` and run_ring to rel_ring after the trim delay of the run.

The ring holds ck low while rel_ring is low. Its first rise comes `ring_start_s` after rel_ring rises, the first period is `ring_first_extra_s` longer than the running period with both halves stretched, and after that the phase advances at the frequency of the present codes. A code change takes effect when it happens, and every edge falls where the phase crosses a half cycle. When rel_ring falls, a high ck finishes its half cycle and a low ck stays low.

div4 and div678 hold their output low while rel_div is low and count clock rises that come after the release. div4's output rises `div4_tcq_s` after ck rise `div4_k0` and then divides by 4. div678's output rises `div678_tcq_s` after ck4 rise `div678_m0` and then once every `div678_modulus` ck4 rises, falling modulus/2 rises (rounded down) after each rise. A fall of rel_div forces either output low one tcq later.

On each clk_ref rise at time t the detector sets early to the level of div at t + `pd_offset_s`, which is 1 when the divided edge came first, and shows it `pd_tcq_s` after t until the next rise.

## 6 Cycle trace

The trace holds one line per clk_ref rise, written on the following fall. The columns are listed below.

| column | content |
|--------|---------|
| cycle | clk_ref rise count from the start |
| time_ps | model time of the rise |
| error_ps | nearest div rise less the clk_ref rise, nan when none is within half a period |
| early | decision made on this rise |
| used | decision made two rises earlier, which the codes on the line answer |
| units | fine units on after this rise |
| prop | prop[1:0] after this rise |
| gear | acquire, wide or narrow |
| integral | the filter's integral after this rise, in 1/64 fine unit |

## 7 Known limits of ivlng

An input event that arrives less than the d_cosim delay after an output change is applied at the time of that output, up to one delay early. If a second output follows within the same ngspice step, the first output never reaches ngspice. The wrapper reports each such input with a line that starts with `warning: input`. An advance that puts a locked output just before a regular input causes it, which is why the all-behavioural deck runs without an advance.

A missing image makes ivlng report `Unable to open input file` and then hang, so the image must be built before the deck runs.

## 8 All-behavioural loop

`benches/loop_behavioural.sp` closes the loop at 8.0 GHz with every block behavioural and `beh_typical.params`, releasing on the reference edge at 45 ns with the first divided edge 50 ps late. The run at tt gave the figures below, from the behavioural models.

| figure | value |
|--------|-------|
| error of the first divided edge | 50.00 ps |
| reference cycles from the first comparison to the narrow gear | 134 |
| cycles until the error stays within ±2 ps | 150 |
| cycles until the error stays within ±1 ps | 174 |
| error over the last 100 of 400 cycles | -0.60 to +0.90 ps, 0.52 ps rms |
| ngspice analysis time, 1.65 µs at a 1 ps step | 342 s |

## 9 Whole logic in the transistor loop

`logic_cosim` (`benches/cosim/logic_cosim.sv`, built by `make cosim` from every file of `rtl/` into `build/cosim/logic_cosim.vvp`) holds all of `lickstart_logic` for the transistor run of the loop bench (`benches/loop.sp`), where every analog block is a transistor block. Its ports follow the same rules as those of `loop_cosim`. The inputs are listed below in XSPICE order.

| bit | input |
|-----|-------|
| in[11] | rst_n |
| in[10] | clk_ref, the refbuf output |
| in[9] | clk_div, the div678 output |
| in[8] | early, the bbpd output |
| in[7:0] | count[7:0] from cntfe |

The outputs are coarse[6:0], prop[1:0], run_ring, run_div, trim[4:0], sel[1:0], div4_start[1:0], div678_start[2:0], clr, gate_en, locked, narrow and done in `out[27:0]`, then the fine code in `fine_high` and `fine_low`. `locked` and `narrow` are only observed, and `done` ends the run.

The register bus is driven by a register master inside the image, as a user's firmware would drive it. It reads a script named by `+registers:FILE`, one command a line, and the loop bench writes that script into the run folder.

| command | action |
|---------|--------|
| `write ADDRESS DATA` | one bus write |
| `until ADDRESS MASK VALUE` | read ADDRESS once a cycle until its bits under MASK equal VALUE |
| `end EDGES` | raise `done` once the ring's next release has been followed by EDGES reference edges |

The master drives the bus on the falling reference edge, half a cycle ahead of the rising edge that samples it, and only after the first rising edge. A read address goes out on one falling edge and its data is taken on the next. The deck stops with `stop when v(done)`, so the run ends a set number of compared edges after the restart whatever the lock took.

`+trace:FILE` writes one line a reference edge on the falling edge after it: the cycle, the edge time, the sequencer state, the gear, the decision, whether the edge applied a decision, the fine unit count, prop, the integral, the sigma-delta accumulator, `locked` and the commands done.

At a 2 ps largest step ngspice sometimes rejects a time point just after an output event, after the shim has advanced Icarus to it. The shim cannot step back, prints `Error: time reversal (AHEAD->BACK) in Icarus Shim VPI!` and applies the next inputs at its own later time. The loop bench counts these lines, prints the count, and fails on one of a whole step or more (design notes, loop bench 8).
