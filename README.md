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

The machine must provide ngspice (with OSDI and d_cosim for Icarus), xschem, Icarus Verilog, Yosys, GNU make, Python 3.11 and the ASAP7 kit under `$PDK_ROOT`.

## 2 Results

Every figure below comes from ngspice runs of 2026-12-20 on this machine, from the schematics (no layout is drawn yet). The closed loop is judged in the two-run form of the loop bench (`python3 -m lickstart.loop`, the command of `make lock`), one run of it a corner (the signoff run of the same code on a clean clone printed the same figures):

- the **settling run**: refbuf, retimer and bbpd on transistors, the ring and both dividers behavioural, fitted by the same script to their transistor benches at that corner, and the loop filter's RTL in `d_cosim`; it starts from standby with a deliberate late start and runs 180 reference cycles;
- the **transistor run**: every analog block on transistors with the same logic, started in lock from the settling run's integral, for 10 reference cycles.

| row | figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|---|
| lock_start | start error of the first comparison (ps) | at least 40 | 51.2 | 54.1 | 51.4 | settling run |
| lock_typical, lock_corners | largest phase error over the last 16 cycles (ps) | at most 10 | 0.94 | 0.82 | 0.66 | settling run |
| (none) | reference cycle of the narrow gear | | 98 | 93 | 135 | settling run |
| lock_count | reference cycles whose ring cycle count is not 32 | 0 | 0 | 0 | 0 | transistor run |
| lock_sign | code updates against their decision | 0 | 0 | 0 | 0 | both runs |
| power | supply power (mW) | at most 20 | 0.74 | 0.52 | 1.07 | transistor run |

The block rows come from the signoff run of the same commit on a clean clone (the ring, gate and duty benches of `signoff/lickstart.toml`, schematic, at each corner):

| row | figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|---|
| range_low | ring frequency, coarse 127 with every fine unit and both elements on (GHz) | at most 6.0 | 4.22 | 3.11 | 5.37 | ring |
| range_high | ring frequency, coarse 0 with every fine unit and element off (GHz) | at least 8.0 | 11.26 | 8.61 | 13.80 | ring |
| fine_overlap | fine range over the largest coarse step | at least 1.2 | 1.65 | 1.49 | 1.90 | ring |
| gate_pulse | shortest `ck_tx` pulse after the gate opens (% of period) | at least 45 | 49.49 | 49.29 | 49.56 | gate |
| duty_low | lowest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at least 47 | 48.72 | 48.11 | 49.24 | duty |
| duty_high | highest `ck_tx` duty cycle, nominal and 20 mismatch seeds (%) | at most 53 | 49.72 | 49.20 | 50.18 | duty |

The ring bench also gives the first period after release within 1.36, 1.37 and 1.56 ps of the settled period (tt, ss, ff).

`doc/img/lock_transient.png` is the tt loop run above, drawn by `python3 -m lickstart.plots lock` (as `make lock` does). `doc/img/ring_tuning_tt.png` is the ring bench at tt (`make ring`), drawn by `python3 -m lickstart.plots tuning` from its `tuning.csv`. `doc/runs/full_lock_tt.txt` records the full transistor lock of `make lock-full`, run at tt with `CYCLES=50`, as many as the day allowed: in 115 minutes it pulled the error in from 50.2 ps to 9.75 ps at 0.86 ps a cycle, still in the wide gear, with no wrong sign and no count error. Over the same 50 cycles the settling run at tt pulled in at 1.00 ps a cycle, 16 % faster than the transistors. The lock on transistors alone has not been run to its end (about 100 cycles to the narrow gear, 4 hours). That signoff run ended `SIGNOFF OPEN`: the 12 items above passed, and the 17 others, all of rows not built yet, are in `signoff/pending` with their reasons.

## 3 Simulation cost

The transistor run of the loop bench holds 956 devices once every subcircuit is expanded. ngspice's own count (transient analysis time over accepted time points and devices, at a largest step of 1 ps) gave 32.9 us per device and step at tt, 31.8 at ss and 36.4 at ff in the loop runs of 2026-12-20, and 32.2, 29.1 and 34.4 in the signoff run of the same day on a clean clone; every run shared the 8 cores with others. Ten reference cycles on transistors took 24 to 27 minutes, about 2.5 minutes a cycle, so a full transistor lock of the 100 to 140 cycles that the settling runs needed would take 5 to 6 hours a corner: hence the two-run form. Its parts took 13 to 17 minutes for the fits (retimer trim ends, ring codes and the ring and divider chain), 30 to 34 minutes for the 180-cycle settling run and 22 to 27 minutes for the transistor run. The whole signoff run took 81 minutes, its three loop runs in parallel.

## 4 Layout of the sources

The leaf cells are hand-written xschem schematics in `xschem/`, with the reason for each device's size in a text beside it. Every transistor carries its junction areas and perimeters, which the device symbols in `xschem/asap7/` compute from its fin count by the rule of `doc/blocks.rst` section 1.1, and every net its wire load. The blocks above them are hand-written SPICE in `spice/`, one block a file, with the reason for each size beside its instance. The benches are plain ngspice decks in `benches/`, driven where they sweep by the Python in `lickstart/benches/`. The loop filter is SystemVerilog in `rtl/`, and the behavioural models of the two-run closed loop are in `beh/`, run with the filter through one `d_cosim` image whose top is `benches/cosim/loop_cosim.sv`.

| make target | does |
|---|---|
| `make netlists` | netlists every leaf cell into `build/xschem/` |
| `make cosim` | builds the d_cosim image `build/cosim/loop_cosim.vvp` |
| `make check` | both of the above, then every pytest case |
| `make lock` | the closed-loop bench at `CORNER` (tt by default) and its plot |
| `make lock-full` | the full transistor lock from the start error over `CYCLES` reference cycles (130 by default), recorded in `doc/runs/` |
| `make ring`, `make gate`, `make duty` | one block bench at `CORNER` |
| `make acquisition` | the loop model's worst acquisition over its grid of ring parameters, preset errors, start errors and detector offsets |
| `make crossings` | every block's shortest bench once at the four corner crossings (ss at -40 C, ff at 0.665 V and 125 C, ss with passives scaled by 0.8, ff with passives scaled by 1.2), four runs at a time, collected into `doc/runs/crossings.rst`. It fails when a run fails, a figure is missing or a limit is missed. `CROSSINGS`, `BENCHES` and `DRIVERS` narrow it, and `CROSSING_DOC` moves the table |

The block drivers (`python3 -m lickstart.benches.<block>`) take `--at NAME=VALUE,...` to move `temp`, `vdd` or a corner parameter off their `--corner`, as the crossings do.

The design documents are `doc/design_review.rst` (the review's findings and their cover), `doc/design_notes.rst` (failures met while designing, with cause and fix) and `doc/logic.rst` (the logic, built and planned).
