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

The machine must provide ngspice (with OSDI and d_cosim for Icarus), xschem, Icarus Verilog, Yosys, GNU make, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`. The Python packages, cocotb among them, are pinned in `requirements.txt`.

## 2 Results

Every figure below comes from the signoff run of `.ci/run` on a clean clone of commit ebeb47c (2026-12-21), in ngspice from the schematics (no layout is drawn yet), with junction areas and perimeters on every transistor. The closed loop is judged in the two-run form of the loop bench (`python3 -m lickstart.loop`, the command of `make lock`), one run of it a corner:

- the **settling run**: refbuf, retimer and bbpd on transistors, the ring and both dividers behavioural, fitted by the same script to transistor runs at that corner (the fine curve from ring releases, the elements from two runs with their lines driven as in the loop), and the loop filter's RTL in `d_cosim`. It starts from standby with a deliberate late start and with the integral preset one fine-search resolution (one ck4 edge of a 128-cycle count) below the fitted lock code, and runs 180 reference cycles;
- the **transistor run**: every analog block on transistors with the same logic, started in lock at the fitted lock code in the narrow gear, for 12 reference cycles. Its reference moves 12 ps late at the fourth compared edge and 24 ps early at the seventh, so that the element switches and its phase response can be judged at every corner.

| row | figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|---|
| lock_start | start error of the first comparison (ps) | at least 40 | 50.39 | 46.36 | 50.49 | settling run |
| lock_typical, lock_corners | largest phase error over the last 16 cycles (ps) | at most 10 | 2.17 | 4.32 | 1.97 | settling run |
| (none) | reference cycle of the narrow gear | | 104 | 89 | 113 | settling run |
| lock_count | reference cycles whose ring cycle count is not 32 | 0 | 0 | 0 | 0 | transistor run |
| lock_sign | code updates against their decision, and an element response of the wrong sign or outside half to twice the fit | 0 | 0 | 0 | 0 | both runs |
| (none) | element response, measured against fitted (ps a cycle) | | 0.278 / 0.294 | 0.510 / 0.439 | 0.209 / 0.197 | transistor run |
| model_agreement | correction per cycle after the reference steps, transistors against the model's ring steps for the same codes (%, magnitude) | at most 20 | 5.4 | 16.2 | 5.8 | transistor run against the model |
| power | supply power (mW) | at most 20 | 0.76 | 0.54 | 1.09 | transistor run |

The block rows come from the ring, gate and duty benches of the same signoff run, at each corner:

| row | figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| range_low | ring frequency, coarse 127 with every fine unit and both elements on (GHz) | at most 6.0 | 4.08 | 2.99 | 5.25 | ring |
| range_high | ring frequency, coarse 0 with every fine unit and element off (GHz) | at least 8.0 | 11.90 | 9.06 | 14.84 | ring |
| fine_overlap | fine range over the largest coarse step | at least 1.2 | 1.55 | 1.39 | 1.83 | ring |
| gate_pulse | shortest `ck_tx` pulse after the gate opens (% of period) | at least 45 | 49.44 | 49.21 | 49.53 | gate |
| duty_low | lowest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at least 47 | 48.98 | 48.35 | 49.52 | duty |
| duty_high | highest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at most 53 | 49.82 | 49.35 | 50.26 | duty |

The monitor rows come from the monitor bench of the same signoff run: cntfe on transistors with the monitor's RTL in `d_cosim`, its ck4 fed through a source impedance at 2.0 GHz and 2 % either side, one window of 32 reference cycles each (schematic):

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| monitor_error | largest frequency error of a window (%) | at most 1 | 0.048 | 0.337 | 0.048 |
| monitor_step_up | +2 % flagged up | 1 | 1 | 1 | 1 |
| monitor_step_down | -2 % flagged down | 1 | 1 | 1 | 1 |
| monitor_quiet | a flag at the nominal frequency | 0 | 0 | 0 | 0 |

The restart row comes from the restart bench of the same signoff run (`python3 -m lickstart.benches.restart`, `make restart`), one run a corner at 8.0 GHz. The logic makes its own cold start, preset search and trim calibration in Icarus around the model fitted at the corner. Then, on transistors with the filter's RTL in `d_cosim`, the loop runs five compared cycles in lock, enters standby for two cycles with the ring and both dividers held, and restarts on a retimed reference edge with the logic's trim and presets (schematic, `doc/blocks.rst` section 13).

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| restart_phase | largest distance of the phase error from its locked value, eighth compared edge after the restart on (ps) | at most 30 | 8.04 | 2.61 | 1.59 |
| (none) | first error after the restart, and the locked value (ps) | | -6.57, +1.40 | -6.70, -1.38 | -4.48, -2.16 |
| (none) | first error after the restart that the model predicted (ps) | | -8.47 | -8.58 | -6.56 |
| (none) | trim chosen by the logic, and the trim step (ps) | | 10, 8.80 | 9, 13.11 | 6, 5.46 |

At 6.0 GHz (`make restart-6ghz`, ss and ff, outside CI, `doc/runs/restart_6ghz.txt`) the restart failed. At ss the first error was -1325 ps, because div678 held at start 5 with modulus 6 skips the states that its modulus leaves out, so its first edge comes two `ck4` edges before the one that the model and the sequencer's preset count on. At ff the logic chose coarse code 102 around the model and the transistor fit 104, and the bench stopped. Both stand in `signoff/pending`.

The model rows come from the model bench of the same signoff run (`python3 -m lickstart.benches.model`, `make model`), one run a corner. It fits the loop model's blocks from transistor block runs at the corner and measures the noise sources there (the ring's impulse sensitivity from charge kicks and its device noise from `.noise` at bias points over the cycle, refbuf and detector noise from `.noise`), then linearises the detector with the loop's own rms timing error and runs the logic's cold start in Icarus around the model (`doc/model.rst`). These are model figures. Jitter and phase noise are estimates from simulated sensitivities and device noise, and the reference in them is assumed at -150 dBc/Hz flat at 250 MHz.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| jitter, jitter_stretch | integrated jitter, narrow gear, 1 to 100 MHz (ps rms, estimate) | at most 4.0 (3.0 stretch), ss | 1.65 | 1.99 | 1.30 |
| bandwidth_wide | loop bandwidth, wide gear (MHz) | at most 25 | 19.85 | 20.79 | 20.90 |
| bandwidth_narrow | loop bandwidth, narrow gear (MHz) | at most 25 | 6.91 | 7.69 | 7.09 |
| reference_spur | largest tone of the noiseless narrow gear (dBc, stretch) | at most -35 | -38.7 | -37.4 | -41.6 |
| cold_start | reset release to the narrow gear, ratio 32 (us) | at most 4.0, ss | 2.82 | 3.11 | 3.64 |
| (none) | rms error at the detector, wide / narrow gear (ps, estimate) | | 2.51 / 1.72 | 3.05 / 2.07 | 2.11 / 1.37 |
| (none) | phase margin, wide / narrow gear (degrees) | | 47 / 31 | 47 / 38 | 46 / 27 |
| (none) | free-running ring L(1 MHz) (dBc/Hz, estimate) and flicker corner (kHz) | | -83.5, 445 | -81.2, 259 | -85.7, 639 |
| (none) | seeded time-domain run against the linearised model, narrow-gear jitter | | +5.9 % | +4.1 % | +8.1 % |

The register defaults keep both gears at or below 25 MHz at every corner, so they stay as they were. The ring's L(1 MHz) misses the architecture's budget of -85 dBc/Hz at tt and ss, but the jitter row holds with margin. `doc/img/phase_noise_ss.png` shows the narrow gear's phase noise by source at ss, drawn by `python3 -m lickstart.plots noise` from this signoff run's `phase_noise.json`.

The signoff run ended `SIGNOFF OPEN`: 24 of the 29 spec items passed (every row but the five of the logic's flow, which is not built yet and stands in `signoff/pending`), and the three faults of section 3 were caught. The other block figures at each corner are in `doc/blocks.rst` section 11. Every block's bench was also run once at the four crossings of `make crossings` (slow and cold, fast and hot at 0.665 V, and both passive skews), where every run finished and no figure missed its limit (`doc/runs/crossings.rst`). The lowest fine over coarse there is 1.26, slow and cold.

The control logic (`rtl/`, `doc/logic.rst`) is verified by the logic bench (`make logic`, bench `logic`), which closes the RTL in Icarus under cocotb around the loop model (`lickstart/model.py`). The model's block fits come from transistor block runs (schematic) at each corner, written by `make model-parameters` into `tests/cases/model_<corner>.json` on 2026-12-21. The following table gives the bench's figures from the same signoff run; they are model figures.

| row | figure | limit | result |
|---|---|---|---|
| logic_bench | failed checks of 97 | 0 | 0 |
| logic_reset | output bits unknown after reset | 0 | 0 |
| (none) | cold start, reset release to `locked`, ratio 24 / 28 / 32 (us) | | tt 3.04 / 3.27 / 3.08, ss 3.04 / 3.08 / 3.32, ff 2.99 / 3.25 / 3.85 |
| (none) | largest phase error over the supply and temperature ramps at tt (ps) | | 71.7 |

The cases and their outcomes are in `doc/logic.rst` section 10.

The loop model (`make acquisition`, model) puts the narrow gear by reference cycle 155 and the phase within 93.5 ps for every start of its grid (`doc/logic.rst` section 2.3).

`doc/img/lock_transient.png` is the tt loop run above, drawn by `python3 -m lickstart.plots lock` (as `make lock` does). `doc/img/ring_tuning_tt.png` is the ring bench at tt of the same signoff run, drawn by `python3 -m lickstart.plots tuning` from its `tuning.csv`. `doc/runs/full_lock_tt.txt` records the full transistor lock of `make lock-full CYCLES=125` at tt on the re-sized ring, run on 2026-12-21 outside CI beside other runs: every analog block on transistors with the filter's RTL in `d_cosim`, from the deliberate start error of 49.6 ps. It reached the narrow gear at reference cycle 111 and held within 1.54 ps over the last 16 of its 125 cycles, with no count error and no wrong sign, in 205 minutes of transistor run after a 16-minute fit (schematic). The settling run of the loop bench at tt reached the narrow gear at cycle 104.

## 3 Simulation cost

The transistor run of the loop bench holds 627 transistors once every subcircuit is expanded. ngspice's own count (transient analysis time over accepted time points and transistors, at a largest step of 1 ps) gave 33.7 us per transistor and step at tt, 31.8 at ss and 28.9 at ff in the signoff run above, where every run shared the 8 cores with others. Twelve reference cycles on transistors took 17 to 20 minutes, and the full transistor lock at tt (125 cycles) took 205 minutes, so the two-run form stands in for it at every corner. The loop bench took 60, 58 and 44 minutes (tt, ss, ff; the fit 31, 29 and 18 minutes, then the settling run and the transistor run side by side). The restart bench took 70 to 72 minutes a corner (its transistor run is 19 reference cycles), the model bench 35 to 37, the monitor bench 6 to 7, and the logic bench 4.5 minutes on one core.

The sign-off starts its runs in the order of the specification's rows, eight at a time, so the loop bench at ff, the longest run, starts last, once the first model runs end. In the run above it started 55 minutes in.

The whole `.ci/run` of ebeb47c on a clean clone in a folder made by `mktemp -d`, with an empty HOME, took 136 minutes on the 8 cores and ended `SIGNOFF OPEN` with exit status 0: 3 minutes of build and tests, 96 minutes of the spec group and 39 minutes of faults (3 of 3 caught), most of them the ring fault's model runs at three corners, while the full transistor lock at tt ran beside it for its first hour. That is over the target of 90 minutes and the limit of 120. Two changes followed that run and were not timed in a whole CI run here: the ring fault is planted at a release only, which takes its model runs (about 30 minutes of the fault group) out of CI, and the restart bench runs at a lower priority, so that the model and loop benches, on which the loop at ff waits, get the processors first.

The faults that CI plants are these, each a slip that a designer could make, as a patch whose first lines say that it is a deliberate test bug.

| fault | slip | caught by |
|---|---|---|
| `logic_band_sign` | the band search moves the coarse code against the measured error | logic bench (`logic_bench`; 6 failed checks in the fault run of ebeb47c) |
| `gate_hold_clock` | the clock gate's hold latch has its clock pins swapped, so it is open while `ck` is high | gate bench (`gate_pulse`; shortest pulse 21.4, 5.8 and 28.9 % at tt, ss and ff in the fault run of ebeb47c) |
| `ring_prop_unit` | the ring's quarter-unit element is drawn from the one-unit cell | model bench (`bandwidth_narrow`, 25.05 MHz at ss, in the fault run of ebeb47c); planted at a release only since |

## 4 Layout of the sources

The leaf cells are hand-written xschem schematics in `xschem/`, with the reason for each device's size in a text beside it. Every transistor carries its junction areas and perimeters, which the device symbols in `xschem/asap7/` compute from its fin count by the rule of `doc/blocks.rst` section 1.1, and every net its wire load. The blocks above them are hand-written SPICE in `spice/`, one block a file, with the reason for each size beside its instance. The benches are plain ngspice decks in `benches/`, driven where they sweep by the Python in `lickstart/benches/`. The control logic is SystemVerilog in `rtl/`, one module a file under `lickstart_logic`, and the behavioural models of the two-run closed loop are in `beh/`, run with the filter through one `d_cosim` image whose top is `benches/cosim/loop_cosim.sv`.

| make target | does |
|---|---|
| `make netlists` | netlists every leaf cell into `build/xschem/` |
| `make cosim` | builds the d_cosim images `build/cosim/loop_cosim.vvp` and `build/cosim/monitor_cosim.vvp` |
| `make check` | both of the above, then every pytest case |
| `make lock` | the loop bench at `CORNER` (tt by default) and its plot `doc/img/lock_transient.png` |
| `make lock-full` | the transistor loop alone from the settling run's late start over `CYCLES` compared edges (130 by default), recorded in `doc/runs/full_lock_<corner>.txt` |
| `make restart` | the loop bench at `CORNER` and `RATIO` (32 by default), with its standby and restart on transistors |
| `make ring`, `make gate`, `make duty`, `make monitor` | one block bench at `CORNER` |
| `make logic` | the logic bench: the RTL in Icarus under cocotb around the loop model at tt, ss and ff, with the reset test (about 4 minutes) |
| `make model-parameters` | the block fits of the phase-domain loop model (ring steps, supply and temperature slopes, retimer, divider and detector timing) from transistor block runs at tt, ss and ff, the three side by side with two runs each, written to `tests/cases/model_<corner>.json` (about 11 minutes) |
| `make model` | the model bench at `CORNER`: block fits and noise sources from transistor runs, the loop's noise model, the logic's cold start around it, and `doc/img/phase_noise_<corner>.png` (about 15 to 20 minutes on three workers) |
| `make sources` | the noise sources alone at `CORNER`: ring ISF and device noise, refbuf and detector noise (`CHECKS=1` adds the ISF's step and linearity runs) |
| `make acquisition` | the loop model's worst acquisition over its grid of ring parameters, preset errors, start errors and detector offsets |
| `make crossings` | every block's shortest bench once at the four corner crossings (ss at -40 C, ff at 0.665 V and 125 C, ss with passives scaled by 0.8, ff with passives scaled by 1.2), four runs at a time, collected into `doc/runs/crossings.rst`. It fails when a run fails, a figure is missing or a limit is missed. `CROSSINGS`, `BENCHES` and `DRIVERS` narrow it, and `CROSSING_DOC` moves the table |

The block drivers (`python3 -m lickstart.benches.<block>`) take `--at NAME=VALUE,...` to move `temp`, `vdd` or a corner parameter off their `--corner`, as the crossings do.

The design documents are `doc/design_review.rst` (the review's findings and their cover), `doc/design_notes.rst` (failures met while designing, with cause and fix), `doc/blocks.rst` (the blocks and their benches), `doc/logic.rst` (the logic, its registers, crossings and bench) and `doc/model.rst` (the loop's noise model and the model bench).
