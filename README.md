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

RESULTS

## 3 Simulation cost

COST

## 4 Layout of the sources

The leaf cells are xschem schematics in `xschem/`, each written by the generator in `tools/<block>/` from its size table (the two reference-buffer inverters are drawn by hand). The blocks above them are hand-written SPICE in `spice/`, one block a file, with the reason for each size beside its instance. The benches are plain ngspice decks in `benches/`, driven where they sweep by the Python in `lickstart/benches/`. The loop filter is SystemVerilog in `rtl/`, and the behavioural models of the two-run closed loop are in `beh/`, run with the filter through one `d_cosim` image whose top is `benches/cosim/loop_cosim.sv`.

| make target | does |
|---|---|
| `make netlists` | netlists every leaf cell into `build/xschem/` |
| `make cosim` | builds the d_cosim image `build/cosim/loop_cosim.vvp` |
| `make check` | both of the above, then every pytest case |
| `make lock` | the closed-loop bench at `CORNER` (tt by default) and its plot |
| `make lock-full` | the full transistor lock from the start error over `CYCLES` reference cycles (130 by default), recorded in `doc/runs/` |
| `make ring`, `make gate`, `make duty` | one block bench at `CORNER` |

The design documents are `doc/design_review.rst` (the review's findings and their cover), `doc/design_notes.rst` (failures met while designing, with cause and fix) and `doc/logic.rst` (the logic, built and planned).
