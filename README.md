# lickstart

lickstart is the 8.0 GHz transmit clock of a half-rate 16 Gb/s serial-link transmitter on ASAP7. It is an integer-N bang-bang digital PLL from a 250 MHz reference (ratios 24, 28 and 32 for 6.0, 7.0 and 8.0 GHz) with two loop gears and a phase-aligned instantaneous start of its NAND-gated ring. In standby the ring rests with exactly one edge waiting, both dividers hold a preset state and every code stays in its register, so a restart released on a retimed reference edge begins nearly in phase.

```
 ref_in -> refbuf --ref--+-------------------------------------> bbpd.clk
                         |                                         | early
                         v                                         v
                      retimer <-- run_ring, run_div, trim[4:0] -- logic (SystemVerilog)
                         | rel_ring          | rel_div             | coarse[6:0], fine[63:0], prop[1:0]
                         v                   |                     v
        +------- ring (stage 1 gated, 3 stages, banks) ---ck---> ckgate --> outbuf --> ck_tx
        |                |                   |
        |                v ck                v
        |              div4 (TSPC, start[1:0]) --ck4--+--> div678 (start[2:0]) --div--> bbpd.d, logic clk_div
        |                                             +--> cntfe --count[7:0]--> logic (band search, monitor)
```

## 1 Getting started

The main job sets up the Python packages and runs the closed loop at the typical corner, then draws its lock transient into `doc/img/lock_transient.png`. The second command builds everything and runs the tests.

```
python3 -m pip install -r requirements.txt && make lock
make check
```

The sign-off of the project is `signoff`, a tool that the project needs and does not contain: `signoff run signoff/lickstart.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, cell and fault of the specification not met or not built yet. CI (`.ci/run`) runs `make check`, then `signoff run` whole, then prints `signoff/pending`.

The machine must provide ngspice (with OSDI and d_cosim for Icarus), xschem, Icarus Verilog, Yosys, OpenROAD with its stock flow scripts (ORFS) under `$FLOW_HOME` and their ASAP7 platform, KLayout and a Python in `$PYTHON_EXE` with its klayout module, GNU make, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The Python packages, cocotb among them, are pinned in `requirements.txt`.

## 2 Results

Every figure below comes from the signoff run of `.ci/run` on a clean clone of commit ed63338 (2026-12-24), in ngspice from the schematics (no layout is drawn yet), with junction areas and perimeters on every transistor. The closed loop is judged by the loop bench (`python3 -m lickstart.loop`, the command of `make lock` and `make restart`), one run of it a corner at ratio 32 (`doc/blocks.rst` section 13). One set of block fits at the corner serves three runs:

- the **settling run**: refbuf, retimer and bbpd on transistors, the ring and both dividers behavioural with the model's numbers at the logic's coarse code, and the loop filter's RTL in `d_cosim`. It starts from standby about 50 ps late with the integral one fine-search resolution below the lock code, and runs 180 reference cycles;
- the **transistor run**: every analog block on transistors and all of `lickstart_logic` in `d_cosim`. A register master loads the codes that the logic's own calibration chose around the model at the corner, as a manual start, and the ring is released into the wide gear. The reference then steps by the one of 10 to 20 ps, earlier or later, after which the model's own loop reaches the narrow gear soonest; once `locked` rises the master requests standby and releases it, and the sequencer's STANDBY and WAKE restart the ring into the wide gear for 16 compared edges;
- the **model run of the same step**: the model's own time-domain loop (the one behind the model rows) takes the same step from the same codes, integral and first error, with the same latency and gears.

| row | figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|---|
| lock_start | start error of the first comparison (ps) | at least 40 | 51.96 | 48.94 | 52.25 | settling run |
| lock_typical, lock_corners | largest phase error over the last 16 cycles (ps) | at most 10 | 2.08 | 4.16 | 2.05 | settling run |
| (none) | reference cycle of the narrow gear | | 94 | 100 | 117 | settling run |
| lock_count | reference cycles whose ring cycle count is not 32, every compared cycle | 0 | 0 | 0 | 0 | transistor run |
| lock_sign | code updates against the decision that caused them, every cycle | 0 | 0 | 0 | 0 | settling and transistor runs |
| power | supply power over the last four cycles (mW) | at most 20 | 0.757 | 0.551 | 1.084 | transistor run |
| (none) | reference step, and the compared edge of the narrow gear, transistors / model | | 16 ps earlier; 38 / 38 | 10 ps later; 11 / 14 | 12 ps earlier; 16 / 18 | transistor run, model run |
| model_agreement | largest difference of the two corrections edge by edge after the step, over the model's largest correction (%) | at most 20 | 16.50 | 30.67 | 27.99 | transistor run against the model run |
| restart_phase | largest distance of the phase error from its locked value, compared edges 8 to 16 after the restart (ps) | at most 30 | 2.79 | 5.20 | 3.55 | transistor run |
| (none) | first error after the restart, and the locked value (ps) | | -6.33, -2.00 | -1.01, +5.30 | -5.00, -5.98 | transistor run |
| (none) | codes of the logic's calibration: coarse, integral, trim, presets | | 33, 2835, 10, 1 and 7 | 8, 2951, 0, 1 and 7 | 61, 1253, 6, 2 and 7 | logic around the model |

At ff the settling run ran through at its 2 ps largest step. In the run of 623402a it stopped once there with the simulator's least step, and the bench ran it again at 1.5 ps, as it does after such a stop (design notes, loop bench 18 to 20). The figures that moved against the run of 623402a moved in their last digits (model_agreement at tt from 16.28 to 16.50 % and at ff from 28.45 to 27.99 %, duty_low at tt from 48.98 to 48.94 %, the jitter at ss from 2.010 to 2.014 ps), while the ring, gate and monitor figures stayed the same. The five redrawn leaf sheets netlist their devices in another order, and neither the arm's register nor the self-test adds an event to these runs, so the device order is the likely cause. No run isolated it.

The restart at 6.0 and 7.0 GHz is run outside CI by `make ratios` (`doc/runs/restart_ratios.txt`, commit afe240f, schematic): the loop bench's transistor run at ratios 24 and 28 at every corner, each after block fits in its own band, from the codes that the logic's calibration chose around that model. div678's first divided edge after a release depends on the modulus, and the model's divider and the sequencer's presets now follow the block's table at every modulus. The restart held 1.90, 2.54 and 0.51 ps at ratio 24 (tt, ss, ff) and 2.91 and 3.69 ps at ratio 28 (tt, ss) from the eighth compared edge, against 30 ps. The run at ff and ratio 28 stopped there with "Timestep too small" before its lock; its third attempt, `python3 -m lickstart.ratios --corner ff --ratio 28 --step 1` at commit ae37edb (`doc/runs/restart_ratios_ff28.txt`, schematic), took a largest step of 1 ps in the chain and the transistor run alike and held the restart within 1.19 ps (`doc/design_review.rst` R13, design notes, restart bench 7 to 9).

The block rows come from the ring, gate and duty benches of the same signoff run, at each corner, but for fine_overlap, which comes from the signoff run of `.ci/run` on a clean clone of f934f77 (2026-12-25), whose ring bench sweeps every band that meets 6.0 to 8.0 GHz (coarse 66, 32 and 90 are the tightest); every other row of that run gave the figure of ed63338's:

| row | figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| range_low | ring frequency, coarse 127 with every fine unit and both elements on (GHz) | at most 6.0 | 4.08 | 2.99 | 5.25 | ring |
| range_high | ring frequency, coarse 0 with every fine unit and element off (GHz) | at least 8.0 | 11.90 | 9.06 | 14.84 | ring |
| fine_overlap | fine range over the step to the next code, tightest band that meets 6.0 to 8.0 GHz (run of f934f77) | at least 1.2 | 1.41 | 1.30 | 1.63 | ring |
| gate_pulse | shortest `ck_tx` pulse after the gate opens (% of period) | at least 45 | 49.44 | 49.21 | 49.53 | gate |
| duty_low | lowest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at least 47 | 48.94 | 48.33 | 49.48 | duty |
| duty_high | highest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at most 53 | 49.85 | 49.39 | 50.28 | duty |

The monitor rows come from the monitor bench of the same signoff run: cntfe on transistors with the monitor's RTL in `d_cosim`, its ck4 fed through a source impedance at 2.0 GHz and 2 % either side, one window of 32 reference cycles each (schematic):

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| monitor_error | largest frequency error of a window (%) | at most 1 | 0.048 | 0.337 | 0.048 |
| monitor_step_up | +2 % flagged up | 1 | 1 | 1 | 1 |
| monitor_step_down | -2 % flagged down | 1 | 1 | 1 | 1 |
| monitor_quiet | a flag at the nominal frequency | 0 | 0 | 0 | 0 |

At tt the monitor bench also runs the monitor's self-test once on the same transistor front end at the nominal frequency, with the monitor's RTL requesting it: the 31-cycle window read -8 edges and the 33-cycle window +8, and the test ended with `pass` (busy 0, pass 1, fail 0) in 4.3 minutes at 23.3 us a transistor and step (schematic). The bench fails at tt when the self-test does not pass. The self-test is described in `doc/logic.rst` section 7.1.

The model rows come from the model bench of the same signoff run (`python3 -m lickstart.benches.model`, `make model`), one run a corner. It fits the loop model's blocks from transistor block runs at the corner and measures the noise sources there (the ring's impulse sensitivity from charge kicks and its device noise from `.noise` at bias points over the cycle, refbuf and detector noise from `.noise`), then linearises the detector with the loop's own rms timing error and runs the logic's cold start in Icarus around the model (`doc/model.rst`). These are model figures. Jitter and phase noise are estimates from simulated sensitivities and device noise, and the reference in them is assumed at -150 dBc/Hz flat at 250 MHz.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| jitter, jitter_stretch | integrated jitter, narrow gear, 1 to 100 MHz (ps rms, estimate) | at most 4.0 (3.0 stretch), ss | 1.62 | 2.01 | 1.32 |
| bandwidth_wide | loop bandwidth, wide gear (MHz) | at most 25 | 21.55 | 20.22 | 28.93 (open) |
| bandwidth_narrow | loop bandwidth, narrow gear (MHz) | at most 25 | 7.05 | 7.63 | 6.94 |
| reference_spur | largest tone of the noiseless narrow gear (dBc, stretch) | at most -35 | -41.0 | -41.1 | -47.6 |
| cold_start | reset release to the narrow gear, ratio 32 (us) | at most 4.0, ss | 2.78 | 3.07 | 2.70 |
| (none) | rms error at the detector, wide / narrow gear (ps, estimate) | | 2.34 / 1.68 | 3.12 / 2.09 | 1.50 / 1.39 |
| (none) | phase margin, wide / narrow gear (degrees) | | 46 / 31 | 48 / 38 | 37 / 26 |
| (none) | free-running ring L(1 MHz) (dBc/Hz, estimate) and flicker corner (kHz) | | -83.5, 445 | -81.3, 258 | -85.7, 638 |
| (none) | seeded time-domain run against the linearised model, narrow-gear jitter | | +11.6 % | +5.1 % | +6.1 % |

The narrow gear meets its bandwidth row at every corner. The wide gear's bandwidth depends on where the lock code falls within a whole fine unit, and at ff it gave 28.93 MHz, where over one unit of lock code places the reset values give 18.9 to 29.7 MHz (`python3 -m lickstart.position`, model, on the run of 21a88db); with no register setting that meets it at every place with the present phase margin, the row stands in `signoff/pending` (`doc/model.rst` section 7). The ring's L(1 MHz) misses the architecture's budget of -85 dBc/Hz at tt and ss, but the jitter row holds with margin. `doc/img/phase_noise_tt.png`, `phase_noise_ss.png` and `phase_noise_ff.png` show the narrow gear's phase noise by source at each corner, drawn by `python3 -m lickstart.plots noise` from this signoff run's `phase_noise.json`.

The signoff run ended `SIGNOFF OPEN`: 27 of the 29 spec items passed, the two that failed (`bandwidth_wide` and `model_agreement`) stand in `signoff/pending`, and the four faults of section 3 were caught. The other block figures at each corner are in `doc/blocks.rst` section 11. Every block's bench was also run once at the four crossings of `make crossings` (slow and cold, fast and hot at 0.665 V, and both passive skews), where every run finished and every figure met its limit but one (`doc/runs/crossings.rst`, commit 951383d, schematic): slow and cold, the ring's fine range over the step to the next code is 1.149 in its tightest band that meets 6.0 to 8.0 GHz, coarse 50 at 6.1 GHz, against 1.2 (`ring_crossing_fine_overlap` in `signoff/pending`).

The control logic (`rtl/`, `doc/logic.rst`) is verified by the logic bench (`make logic`, bench `logic`), which closes the RTL in Icarus under cocotb around the loop model (`lickstart/model.py`). The model's block fits come from transistor block runs (schematic) at each corner, written by `make model-parameters` into `tests/cases/model_<corner>.json` on 2026-12-21. The following table gives the bench's figures from the signoff run of `.ci/run` on a clean clone of 645bcfa (2026-12-25), whose sequencer holds a tracking move until it lands clear of the other margin; the cold starts and ramps gave the same figures as in the run of ed63338. They are model figures.

| row | figure | limit | result |
|---|---|---|---|
| logic_bench | failed checks of 152 cases (the 15 listed misses of `signoff/pending` are not counted) | 0 | 0 |
| logic_reset | output bits unknown after reset | 0 | 0 |
| (none) | cold start, reset release to `locked`, ratio 24 / 28 / 32 (us) | | tt 2.98 / 3.23 / 2.98, ss 3.38 / 2.93 / 3.25, ff 2.99 / 2.90 / 2.90 |
| (none) | largest phase error over the supply ramp and over the temperature ramp at tt (ps) | | 63.2 and 69.5 |

The cases and their outcomes are in `doc/logic.rst` section 10.

The monitor's self-test is requested through `CONTROL` bit 5 and reported in the read of address 15 (busy, pass, fail). In lock it counts one window over 31 reference cycles and one over 33, which must raise `down` alone and `up` alone, and the next normal window judges it, 98 reference cycles after the request. Its 20 cases in the logic bench (`selftest_*`) passed: at ratios 24, 28 and 32 at every corner, and requested in every other state, where it waits for lock, is dropped by a loss of lock, standby, holdover or a band move and runs again, and is not taken in `ALARM` (`doc/logic.rst` sections 7.1 and 10.6). `tests/test_monitor.py` applies a deliberate test bug that holds the `up` flag low to a copy of the monitor, and the self-test there ends in `fail`.

The logic is taken through the kit's stock OpenROAD flow for ASAP7 by the flow bench (`make flow`, bench `flow`), from the same `rtl/*.sv` as the logic bench, under `flow/config.mk` and the ps-unit constraints of `flow/lickstart_logic.sdc`: `clk_ref` and `clk_div` at 4000 ps in asynchronous groups, the falling-edge samples timed over their half period, the crossings bounded at their synchronisers' first stages through a second clock for the divided clock in lock, and a 5 % derate (`doc/logic.rst` section 11). It synthesises at the slow corner and repairs and times at the kit's slow and fast corners together. The following table gives its figures in the signoff run above, from the routed netlist with the parasitics that the flow extracted.

| row | figure | limit | slow | fast |
|---|---|---|---|---|
| flow_routing | violations after detailed routing | 0 | 0 | |
| slack_slow_setup, slack_fast_setup | worst setup slack, 5 % derate (ps) | at least 0 | 131.68 | 223.84 |
| slack_slow_hold, slack_fast_hold | worst hold slack, 5 % derate (ps) | at least 0 | 42.93 | 18.45 |
| (none) | power, the flow's estimate from its default switching activity (mW) | | 4.27 | 6.93 |
| (none) | standard-cell area (um²) and cells, taps and ties among them | | 1071.4, 9568 | |

The flow rows above come from the signoff run of `.ci/run` on a clean clone of 645bcfa (2026-12-25), whose sequencer holds a tracking move until it lands clear of the other margin (`doc/logic.rst` section 5.1); its flow bench took 22.6 minutes, on 3 threads at the lowest priority beside the other benches. That move rule added 339 cells and 35.9 um² against the run of ed63338 (9229 cells, 1035.5 um², setup slack 128.45 and 224.29 ps, hold slack 48.34 and 19.41 ps). The monitor's running count and the detector's change of 6d796ea had added 83 cells and 7.6 um² against the run of ef12fe5. The power estimate moved from 1.70 and 2.71 mW in the run of 31127bb to 4.29 and 6.95 mW in that of ef12fe5, whose logic differed only by two redundant assignments of the search, back to 1.68 and 2.69 mW in that of ed63338, and to 4.27 and 6.93 mW here. The flow's default activity therefore swings with the synthesis and route rather than with the logic's operation; no run isolated it, and no workload activity was used. `doc/img/logic_routed.png` shows layers M3 to M7 of the final GDS of the run of 645bcfa, drawn by `python3 -m lickstart.flow_image` (as `make flow-image` does), whose GDS is not committed. The review's R28 is repaired with it: the holdover arm is registered in `clk_ref` before its synchroniser, and the status register reads the synchronised holdover bit (`doc/design_review.rst`).

The datasheet, `doc/datasheet.rst`, gathers the ports, registers, modes with each request in every state, the electrical characteristics of this signoff run (generated by `make datasheet`), power by block, the logic's flow figures, the operating limits, the wire-load margins, the `ck_tx` load table and the open items. Its plots are drawn by `make datasheet-plots` from this signoff run, and the five leaf sheets that it shows (ring stage, fine bank unit, detector sense amplifier, TSPC stage, gate latch) are drawn in xschem with wires and a symbol each, pictured by `make sheets`.

The loop model (`make acquisition`, model) puts the narrow gear by reference cycle 155 and the phase within 93.5 ps for every start of its grid (`doc/logic.rst` section 2.3).

`doc/img/lock_transient.png` is the tt loop bench of the signoff run above, drawn by `python3 -m lickstart.plots lock` from its `loop.json` (as `make lock` does): the settling run on the left, and on the right the transistor run's response to its reference step beside the model's own loop through the same step, then its restart after standby. `doc/img/ring_tuning.png` is the ring bench at tt, ss and ff of the same signoff run, drawn by `python3 -m lickstart.plots tuning-corners` from their `tuning.csv`, and `doc/img/restart_transient.png` the restart from standby of the loop bench's transistor run at each corner, drawn by `python3 -m lickstart.plots restart`. `doc/runs/full_lock_tt.txt` records the full transistor lock of `make lock-full CYCLES=125` at tt on the re-sized ring, run on 2026-12-21 outside CI beside other runs: every analog block on transistors with the filter's RTL in `d_cosim`, from the deliberate start error of 49.6 ps. It reached the narrow gear at reference cycle 111 and held within 1.54 ps over the last 16 of its 125 cycles, with no count error and no wrong sign, in 205 minutes of transistor run after a 16-minute fit (schematic). The settling run of the loop bench at tt reached the narrow gear at cycle 94.

### 2.1 Margins at doubled wire load and operating limits

No analog block is drawn on ASAP7, so the gated ring's estimated wire load is doubled (`ring_wire = 2`) to stand in for its layout. `make wire-report` runs the ring, gate, duty, monitor, model and loop benches at each corner at the doubled load through `signoff sim`, and `doc/wire_loads.rst` gives every ring-wire row beside its figure at `ring_wire = 1` with the change of its margin (schematic, model rows from the model bench at the doubled load). The figures at `ring_wire = 1` are those of the signoff run of dc47ee1, the same as those above. The margins that moved most are the fine range over the largest coarse step as the ring bench then read it, at coarse 0 (1.55, 1.39 and 1.83 fell to 1.31, 1.14 and 1.58 at tt, ss and ff, so ss misses its 1.2; with the band sweep, `make wire-ring` at 951383d gives 1.14, 1.01 and 1.36, against 1.41, 1.30 and 1.63 at `ring_wire = 1`, so tt and ss miss), the wide gear's bandwidth at tt (21.55 to 28.05 MHz, a miss of the same cause as `bandwidth_wide` at ff) and the model's agreement at tt (16.3 to 32.2 %, the mechanism of `model_agreement`). Three rows thus miss at the doubled load where they meet at 1, and `model_agreement` at ff misses at both (28.4 and 22.5 %); each stands in `signoff/pending` with its figures. The first needs a ring with a wider fine range or a smaller first coarse slice. The loop bench at ff at the doubled load ran its settling run at 1.5 ps after a stop at 2 ps, as the bench now does, and gave every loop row there.

The ring follows its supply at 0.131 % a millivolt and its temperature at -0.103 % a kelvin at tt. `make limits` (`doc/limits.rst`, run at 645bcfa on 2026-12-25, model figures from the block fits of each corner, the RTL of the sequencer around the model where the sequencer decides) gives the limits within which the rows hold:

| limit (ratio 32, over tt, ss and ff) | narrow gear | wide gear | acquisition |
|---|---|---|---|
| largest supply step held without a loss of lock (mV) | 0.155 to 0.191 | 0.32 to 0.50 | 2.05 to 2.27 |
| fastest temperature ramp held (K/us) | 0.79 to 0.97 | 1.48 to 1.94 | above 3.06 to 3.73 (the largest tried) |

A first loss in phase falls back into the acquisition with the gate open, so a supply step of up to 0.98 to 1.17 mV at ratio 32 (0.82 mV at worst, tt and ratio 24) returns to the narrow gear without a search, after up to 570 ps of phase error. The restart row allows 0.38 to 0.62 mV of supply and 0.47 to 0.68 K of temperature change over standby at ratio 32 (0.34 mV and 0.44 K at ss and ratio 24). A band move in tracking hits the phase by 24.4 to 183.1 ps and the narrow gear returns in 103 to 207 cycles (model).

A band move on transistors is recorded by `make band-move` in `doc/runs/band_move_tt.txt` (schematic, commit fb31410): at tt and ratio 24 with the supply 15.12 mV low, the sequencer moved the coarse code from 63 to 64, the bank's seven-bit carry, on its own out of `LOCKED`. The phase error peaked at 13.9 ps on the first edge, the narrow gear returned after 105 cycles, and no cycle was miscounted. The model from the same register writes gave 14.9 ps and 120 cycles.

`ck_tx` meets its rows with 20 fF behind 10 um of minimum-width M4 at every corner, but not behind 50 um at ss, and 40 fF misses at ss even behind 10 um (`make load-report`, `doc/limits.rst` section 6, schematic, commit 756691f). Such a load needs a repeater at the transmitter or a stronger output buffer; both rows stand in `signoff/pending`.

The ring's phase noise was checked a second way by `make ring-noise-check` (`doc/model.rst` section 8, runs of 2026-12-22 whose commits are in `doc/runs/ring_noise_check_<corner>.txt`): seeded noise currents sized from the devices' `.noise` at the cycle's bias points drive a transient of the free-running ring for 4000 cycles. Its white-noise coefficient is 0.99, 1.07 and 0.99 times the ISF estimate's at tt, ss and ff, and its accumulated jitter over 100 cycles 763, 1207 and 574 fs against the ISF's 776, 1070 and 579 fs (estimates from device noise, schematic). At ss the transient carries 20 to 30 % more jitter variance over 20 to 100 cycles, which a slow state of the ring that the ISF's short kick windows cannot see would explain (`ring_noise_slow_state` in `signoff/pending`). The ring's figure of merit is 164 to 166 dB, 4.1 to 4.4 dB under the thermal bound for ring oscillators of "Jitter and Phase Noise in Ring Oscillators" (Hajimiri, Limotyrakis and Lee).

## 3 Simulation cost

The transistor run of the loop bench holds 627 transistors once every subcircuit is expanded, and takes a largest step of 2 ps. ngspice's own count (transient analysis time over accepted time points and transistors) gave 33.0, 32.8 and 38.9 us per transistor and accepted step (tt, ss, ff) in the signoff run above, where every run shared the 8 cores with others, 31.6, 28.2 and 32.8 us in that of ef12fe5, and 41.8, 39.1 and 46.0 us in that of 31127bb on the same machine, the slowest of the records. The signoff run of cb83bd4 gave 17.6, 15.8 and 19.3 us on another machine, where the restart run at ff and ratio 28, alone, gave 13.9 us, and the signoff run of 8fa712a 32.1, 31.3 and 35.4 us. The loop bench's minutes a corner, with the block fits and the logic's calibration first, then the settling run and the transistor run side by side, in the runs of ed63338 and of cb83bd4:

| corner | fits and calibration | settling run | transistor run | whole bench | compared edges on transistors, before and after the restart |
|---|---|---|---|---|---|
| tt | 5.7 (2.9) | 13.2 (7.2) | 51.8 (27.6) | 57.5 (30.5) | 44 and 16 |
| ss | 5.9 (2.9) | 15.9 (7.2) | 32.3 (15.6) | 38.3 (18.6) | 17 and 16 |
| ff | 6.5 (3.1) | 13.9 (7.3) | 44.3 (22.0) | 50.9 (25.2) | 22 and 16 |

The whole `.ci/run` of ed63338 on a clean clone in a folder made by `mktemp -d`, with an empty HOME, on the 8 cores of that machine beside no other run, took 98.0 minutes of wall time and 618 processor minutes (user 36 590 s and system 512 s, from the shell's `time` around `.ci/run`), and ended `SIGNOFF OPEN` with exit status 0: 66.7 minutes of the spec group, whose longest run is the loop bench at tt (57.5 minutes at 33.0 us a transistor and step), and 30.6 minutes of faults. That is inside the limit of 120 and outside the target of 75. The loss-of-lock change of 6d796ea adds six logic bench cases of about 3.4 processor minutes, off the longest path. The run of ef12fe5 on the same machine took 100.8 minutes and 612 processor minutes (spec 62.8, faults 37.3) at 28 to 33 us a transistor and step. The run of 31127bb on the same machine, with the search's two redundant assignments that b2867a6 removed, took 116.9 minutes and 734 processor minutes (spec 78.9, faults 37.1), 3 minutes inside the limit, at 39 to 46 us a transistor and step. The band search's change adds two cases of about 10 s to the logic bench and nothing else. On two cores of that machine the 618 processor minutes of ed63338 would take at least 5.2 hours. The same run of f934f77, whose ring bench adds the band sweep, took 65.6 minutes of wall time and 420 processor minutes (user 24 788 s, system 400 s) on a faster machine, whose ngspice ran 21.3, 19.4 and 23.1 us a transistor and step in the loop bench (tt, ss, ff), and ended `SIGNOFF OPEN` with exit status 0: 45.1 minutes of the spec group, whose longest run is the loop bench at tt (37.9 minutes), with the ring bench 18 to 19 minutes a corner, and 19.7 minutes of faults. That is inside the target of 75 on that machine. The same run of 645bcfa, whose sequencer holds a tracking move until it lands clear of the other margin and whose logic bench has four cases more, took 78.6 minutes of wall time and 463 processor minutes (user 27 276 s, system 482 s) on the same machine beside one `make limits` process for its first 29 minutes, at 21.6 to 25.7 us a transistor and step in the loop bench, and ended `SIGNOFF OPEN`: 53.4 minutes of the spec group (the loop bench at tt 42.2 minutes, the ring bench 24 to 25 a corner) and 24.6 of faults, inside the limit of 120 and outside the target of 75. The run of d1b54ef, documents only after 645bcfa, took 70.0 minutes of wall time and 442 processor minutes (user 26 063 s, system 454 s) beside no other run, and ended `SIGNOFF OPEN` with exit status 0: 47.0 minutes of the spec group and 22.3 of faults, inside the target of 75 on that machine.

The other benches took, a corner, from the start to the end of their command's log in the release run of cb83bd4 (section 5), which ran the same benches in the same order: the ring bench 10.3 to 10.9 minutes, the gate bench 1.5 to 3.8, the duty bench 5.0 to 6.1, the monitor bench 3.2 to 3.3 (5.1 at tt with its self-test run), the model bench 6.2 to 13.6, the logic bench 4.2 minutes for its 128 cases, and the flow bench 15.7 minutes. In the signoff run of 8fa712a on the slower machine of the earlier records the loop bench took 57.9, 38.1 and 47.5 minutes.

The whole `.ci/run` of cb83bd4 on a clean clone in a folder of its own, with an empty HOME, on the 8 cores of a faster machine beside no other run, took 46.7 minutes of wall time and 306 processor minutes (user 18 029 s and system 326 s of every process, from `/usr/bin/time -v` around `.ci/run`), and ended `SIGNOFF OPEN` with exit status 0: under a minute of build and tests, 31.0 minutes of the spec group, whose longest run is the loop bench at tt (30.5 minutes, its transistor run 27.6 minutes at 17.6 us a transistor and step), and 15.3 minutes of faults, whose longest run is the flow fault's flow (15.3 minutes on 3 threads). This release adds the flow bench, which took 15.6 minutes in the spec group at the lowest priority beside the loop and model benches, off the longest path, and its fault, which now sets the length of the fault group (9.7 minutes in the run of 623402a, whose faults were all ngspice and Icarus runs). The self-test adds one transistor run of 4.3 minutes to the monitor bench at tt, and the logic bench has 128 cases. The same run on a clean clone of c09197d, which changes only documents and pending reasons after cb83bd4, took 51.8 minutes and 336 processor minutes (user 19 793 s, system 354 s), 36.4 minutes of spec and 14.8 of faults, with the same figures and verdict. The run of 623402a took 44.2 minutes and 270 processor minutes (user 16 094 s, system 117 s), that of dc47ee1 48.2 minutes and 284, that of 34696cf 44.6 minutes and 261, and CI's own record of d3fa8e5 41.0 minutes. All of these are inside the target of 75 minutes and the limit of 120 on that machine. The run of 74e43a3 on a machine whose ngspice ran 36.6 to 39.3 us a transistor and step took 88.1 minutes and 513 processor minutes (user 30 604 s, system 191 s), exit 0, `SIGNOFF OPEN`, outside the target there, with the loop bench's transistor run at tt 61.7 minutes of its 70-minute spec group; that is why `ci_minutes` stays in `signoff/pending`. On such a machine the loop bench at tt would still set the length of the spec group, and the flow fault would add its own minutes after it. That machine's ngspice is about 2.3 times as fast as that of the earlier records' machine (13.9 against 32 to 35 us a transistor and step alone), where the run of 8fa712a took 76.2 minutes and 430 processor minutes and CI's own record of c18f1fc 78.1 minutes (4683 s). On two cores the processor minutes of cb83bd4 would take at least 2.6 hours.

signoff starts its runs in the order of the specification's rows, eight at a time, so the three loop benches start first. Every other bench runs at the lowest priority (`nice -n 19`) and gives way to them. A bench's own workers count against the same 8 cores: the loop bench uses three ngspice processes for its fits and then two (the settling run and the transistor run), the model bench three for its block runs and four more for its bias run and its three ISF runs and then its short noise runs, the monitor bench two, the logic bench three Icarus processes (one for each drift case and one for the other cases), the ring, gate and duty benches one each, and the flow bench one OpenROAD process on three threads. At their peaks the three loop benches and the three model benches hold 30 processes, and in the run of 8fa712a (before the change to `nice -n 19`) the load stood at 11 to 14 on the 8 cores for most of the first hour.

The faults that CI plants are these, each a slip that a designer could make, as a patch whose first lines say that it is a deliberate test bug. All four run in every CI run, and the figures below are those of the fault runs of ed63338.

| fault | slip | caught by |
|---|---|---|
| `logic_band_sign` | the band search moves the coarse code against the measured error | logic bench (`logic_bench`; 159 failed checks in the fault run, as the second fine count shows no step) |
| `gate_hold_clock` | the clock gate's hold latch has its clock pins swapped, so it is open while `ck` is high | gate bench (`gate_pulse`; shortest pulse 5.79 % of the period at ss, and under 45 % at every corner, in the fault run) |
| `ring_prop_unit` | the ring's quarter-unit element is drawn from the one-unit cell | model bench (`bandwidth_narrow`; 26.12, 25.11 and 27.13 MHz at tt, ss and ff in the fault run, model figures) |
| `flow_period_ns` | the clock periods of the ps-unit SDC written in ns (4.0), so both clocks run at 4 ps | flow bench (`slack_slow_setup`; -3731.70 ps at the slow corner and -3394.19 ps at the fast one, hold -138.79 and -70.72 ps, with no routing violation, in the fault run) |

## 4 Layout of the sources

The leaf cells are hand-written xschem schematics in `xschem/`, with the reason for each device's size in a text beside it. Every transistor carries its junction areas and perimeters, which the device symbols in `xschem/asap7/` compute from its fin count by the rule of `doc/blocks.rst` section 1.1, and every net its wire load. The blocks above them are hand-written SPICE in `spice/`, one block a file, with the reason for each size beside its instance. The benches are plain ngspice decks in `benches/`, driven where they sweep by the Python in `lickstart/benches/`. The control logic is SystemVerilog in `rtl/`, one module a file under `lickstart_logic`, and the behavioural models of the settling run are in `beh/`, run with the filter through the `d_cosim` image whose top is `benches/cosim/loop_cosim.sv`. The transistor run has all of `lickstart_logic` and a register master in the image whose top is `benches/cosim/logic_cosim.sv`.

| make target | does |
|---|---|
| `make netlists` | netlists every leaf cell into `build/xschem/` |
| `make cosim` | builds the d_cosim images `build/cosim/loop_cosim.vvp`, `build/cosim/logic_cosim.vvp` and `build/cosim/monitor_cosim.vvp` |
| `make check` | both of the above, then every pytest case |
| `make lock` | the loop bench at `CORNER` (tt by default): block fits, the logic's calibration, the settling run, the transistor run with its step, standby and restart, and its plot `doc/img/lock_transient.png` |
| `make lock-full` | the transistor loop alone from the settling run's late start over `CYCLES` compared edges (130 by default), recorded in `doc/runs/full_lock_<corner>.txt` |
| `make restart` | the loop bench at `CORNER` and `RATIO` (32 by default), with its standby and restart on transistors |
| `make ratios` | the loop bench's transistor run with its standby and restart at ratios 24 and 28 at tt, ss and ff, the six side by side, each after block fits in its own band, recorded in `doc/runs/restart_ratios.txt` |
| `make ring`, `make gate`, `make duty`, `make monitor` | one block bench at `CORNER` |
| `make logic` | the logic bench: the RTL in Icarus under cocotb around the loop model at tt, ss and ff, with the reset test, its 152 cases in three Icarus processes side by side (`doc/logic.rst` section 10.1) |
| `make search-sweep` | cold starts of the logic around the model with the ring's frequency scaled by 0.985 to 1.015, in steps of 0.0001 at tt and 0.001 at ss and ff, at every ratio, eight Icarus processes side by side, recorded in `doc/runs/search_sweep.txt` (1.6 minutes at b2867a6; 3.3 minutes on two processes at 6f0e943, with the same figures). It fails when a start ends in `alarm`, does not lock, or reaches the narrow gear after 4 us |
| `make flow` | the stock ORFS flow of `lickstart_logic` for ASAP7 from `rtl/` with `flow/config.mk` and `flow/lickstart_logic.sdc`, under `build/runs/flow/`, and its routed figures: route violations, setup and hold slack at the slow and fast corners, area, cell count and power estimate (`FLOW_CORES`, 3 by default) |
| `make flow-image` | the routed logic drawn from the flow's final GDS into `doc/img/logic_routed.png`, with the klayout module of `$PYTHON_EXE` |
| `make datasheet` | the electrical characteristics table of `doc/datasheet.rst` from a signoff run's `report.json` (`REPORT`, `RUN_NAME`, `RUN_DATE`) |
| `make datasheet-plots` | the datasheet's plots from one signoff run's folder (`RUN`): ring tuning at tt, ss and ff, the lock and restart transients, and phase noise by source at each corner |
| `make sheets` | the drawn leaf sheets (ring stage, fine bank unit, detector sense amplifier, TSPC stage, gate latch) as `doc/img/sheet_<cell>.png`, from xschem's SVG through `rsvg-convert` (Debian's `librsvg2-bin`, not needed by CI) |
| `make sheet-refs` | the reference netlists of the drawn sheets in `tests/cases/sheets/`, which `tests/test_sheets.py` compares with xschem's netlist |
| `make model-parameters` | the block fits of the phase-domain loop model (ring steps, supply and temperature slopes, retimer, divider and detector timing) from transistor block runs at tt, ss and ff, the three side by side with two runs each, written to `tests/cases/model_<corner>.json` (about 11 minutes) |
| `make model` | the model bench at `CORNER`: block fits and noise sources from transistor runs, the loop's noise model, the logic's cold start around it, and `doc/img/phase_noise_<corner>.png` (2.8 minutes at ss at commit 6654776 beside one transistor run, on three workers for its block runs and, with the two ISF runs of then, three for its bias, ISF and short noise runs) |
| `make position` | a locked gear's bandwidth, σ and margins with the lock code moved over one fine unit, from a model bench's run folder (`RUN`, `GEAR`) |
| `make sources` | the noise sources alone at `CORNER`: ring ISF and device noise, refbuf and detector noise (`CHECKS=1` adds the ISF's step and linearity runs) |
| `make acquisition` | the loop model's worst acquisition over its grid of ring parameters, preset errors, start errors and detector offsets |
| `make crossings` | every block's shortest bench once at the four corner crossings (ss at -40 C, ff at 0.665 V and 125 C, ss with passives scaled by 0.8, ff with passives scaled by 1.2), four runs at a time, collected into `doc/runs/crossings.rst`. It fails when a run fails, a figure is missing or a limit is missed. `CROSSINGS`, `BENCHES` and `DRIVERS` narrow it, and `CROSSING_DOC` moves the table |
| `make limits` | the operating limits from the model and the block fits at every corner and ratio (pushing by supply and temperature, the steps and ramps that each gear holds and recovers, the drift over standby that keeps the restart within 30 ps, a band move's phase hit), written into the tables of `doc/limits.rst` |
| `make band-move` | a tracking band move across the coarse carry from 63 to 64 at tt and ratio 24, on transistors and around the model from the same register writes, recorded in `doc/runs/band_move_tt.txt` |
| `make load-report` | the gate and duty benches at every corner with `ck_tx` loaded by 20 and 40 fF behind 10 and 50 um of M4 (`spice/tx_route.sp`), one run at a time, and their table as the last section of `doc/limits.rst` |
| `make ring-noise-check` | the free-running ring at `CORNER` and its lock code in a seeded transient with noise currents sized from the devices' `.noise`, beside the ISF estimate, recorded in `doc/runs/ring_noise_check_<corner>.txt` |
| `make wire-report` | the ring, gate, duty, monitor, model and loop benches at tt, ss and ff with the ring's wire loads doubled (`ring_wire = 2`) through `signoff sim`, then `make wire-doc` |
| `make wire-doc` | the table of `doc/wire_loads.rst`: every ring-wire row at `ring_wire = 2` beside its figure in `BASE` (a signoff run's `report.json`, named with `BASE_COMMIT` and `BASE_DATE`, or the folders of `make wire-base`) |
| `make wire-base` | the same runs as `make wire-report` at `ring_wire = 1` |

The block drivers (`python3 -m lickstart.benches.<block>`) take `--at NAME=VALUE,...` to move `temp`, `vdd` or a corner parameter off their `--corner`, as the crossings do.

The design documents are `doc/design_review.rst` (the review's findings and their cover), `doc/design_notes.rst` (failures met while designing, with cause and fix), `doc/blocks.rst` (the blocks and their benches), `doc/logic.rst` (the logic, its registers, crossings and bench) and `doc/model.rst` (the loop's noise model and the model bench).

## 5 Release

`signoff run signoff/lickstart.toml --release`, which lets no pending row excuse a failure, was run once on cb83bd4, in the clean clone of the CI run of section 3 right after it, on the same machine. It ended `SIGNOFF FAIL` with exit status 1 after 47.2 minutes (user 18 296 s, system 333 s): 27 of the 29 spec items passed with the same figures as the CI run, and the four faults were caught. Two rows of the specification stand against the release, both after three recorded attempts:

| row | figure | limit | why |
|---|---|---|---|
| `bandwidth_wide` | 28.93 MHz at ff (tt 21.55, ss 20.22), model | at most 25 | the wide gear reaches the ring only in whole fine units, so its bandwidth depends on where the lock code falls within a unit (18.9 to 29.7 MHz at ff over one unit, `python3 -m lickstart.position`); no register setting met it at every place with the present phase margin |
| `model_agreement` | 30.67 % at ss and 27.99 % at ff (tt 16.50), transistors against the model | at most 20 | the step comparison starts the model from the transistors' integral code, so a difference of about a third of a fine unit at the lock code becomes a drift of the whole response, and at ss the loop's detector decided late against its bench's fitted offset |

The design review's fix for both (R27: the sigma-delta in every gear, and the model started from the transistors' phase-domain state before the step) is the next work. The other rows of `signoff/pending` are the project's own items, which signoff does not judge: `ci_minutes` (the slower machine), the margins at doubled ring wire load, the heavier `ck_tx` loads, the ring noise estimate's slow state, and the logic bench's listed misses and weaknesses. `doc/datasheet.rst` section 10 states each of them.
