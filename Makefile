# ---------------------------------------------------------------------------
# Makefile  lickstart build, benches and checks
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CYCLES  ?=
BUILD   := build
LEAVES  := $(wildcard xschem/*.sch)
NETLIST := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

COSIM   := beh/beh_params.sv beh/refbuf.sv beh/retimer.sv beh/ring.sv \
           beh/divider.sv beh/bbpd.sv \
           rtl/lickstart_filter.sv benches/cosim/loop_cosim.sv
MONITOR := rtl/lickstart_sync.sv rtl/lickstart_edges.sv rtl/lickstart_monitor.sv \
           benches/cosim/monitor_cosim.sv
LOGIC   := $(wildcard rtl/*.sv) benches/cosim/logic_cosim.sv

.PHONY: all netlists cosim

all: netlists cosim

# leaf cells
netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym xschem/asap7/*.sym)
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

# Reference netlists of the drawn sheets, for tests/test_sheets.py. Renew them
# only when a sheet's circuit changes on purpose.
.PHONY: sheet-refs sheets
sheet-refs:
	$(PYTHON) -m lickstart.sheets refs

# Pictures of the drawn sheets in doc/img, from xschem's SVG through
# rsvg-convert (Debian's librsvg2-bin). They are committed, and CI does not
# rebuild them.
sheets:
	$(PYTHON) -m lickstart.sheets png --out doc/img

# d_cosim images of the settling run, of the transistor loop with the whole
# logic and of the monitor bench; the package file of the settling run's
# image must come first
cosim: $(BUILD)/cosim/loop_cosim.vvp $(BUILD)/cosim/logic_cosim.vvp $(BUILD)/cosim/monitor_cosim.vvp

$(BUILD)/cosim/loop_cosim.vvp: $(COSIM) benches/cosim/input_check.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I benches/cosim -s loop_cosim -o $@ $(COSIM)

$(BUILD)/cosim/logic_cosim.vvp: $(LOGIC) benches/cosim/input_check.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I benches/cosim -s logic_cosim -o $@ $(LOGIC)

$(BUILD)/cosim/monitor_cosim.vvp: $(MONITOR)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s monitor_cosim -o $@ $(MONITOR)

# ---------------------------------------------------------------------------
# checks and benches
# ---------------------------------------------------------------------------
.PHONY: restart ratios band-move
.PHONY: check acquisition lock lock-full ring gate duty monitor logic flow flow-image model model-parameters position crossings crossing-runs

check: netlists cosim
	$(PYTHON) -m pytest -q tests

acquisition:
	$(PYTHON) -m lickstart.acquisition

lock: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --out $(BUILD)/runs/lock_$(CORNER)
	$(PYTHON) -m lickstart.plots lock $(BUILD)/runs/lock_$(CORNER)/loop.json doc/img/lock_transient.png

# The transistor loop alone from the settling run's late start, recorded in doc/runs/full_lock_$(CORNER).txt
lock-full: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --full $(or $(CYCLES),130) --out $(BUILD)/runs/full_$(CORNER)

logic:
	$(PYTHON) -m lickstart.benches.logic --out $(BUILD)/runs/logic

# Cold starts of the logic around the model with the ring's frequency scaled from 0.985 to 1.015, in steps of
# 0.0001 at tt and 0.001 at ss and ff, at every ratio, recorded in doc/runs/search_sweep.txt
.PHONY: search-sweep
search-sweep:
	$(PYTHON) -m lickstart.search_sweep --out $(BUILD)/runs/search_sweep --table doc/runs/search_sweep.txt

# The stock ORFS flow of the logic from rtl/ with flow/config.mk and its SDC,
# and the routed logic drawn from its final GDS
FLOW_CORES ?= 3
FLOW_GDS   := $(BUILD)/runs/flow/orfs/results/asap7/lickstart_logic/base/6_final.gds

flow:
	$(PYTHON) -m lickstart.benches.flow --cores $(FLOW_CORES) --out $(BUILD)/runs/flow

flow-image:
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE names no Python with the klayout module))
	$(PYTHON_EXE) -m lickstart.flow_image $(FLOW_GDS) doc/img/logic_routed.png

ring: netlists
	$(PYTHON) -m lickstart.benches.ring --corner $(CORNER) --out $(BUILD)/runs/ring_$(CORNER)

gate: netlists
	$(PYTHON) -m lickstart.benches.gate --corner $(CORNER) --out $(BUILD)/runs/gate_$(CORNER)

duty: netlists
	$(PYTHON) -m lickstart.benches.duty --corner $(CORNER) --out $(BUILD)/runs/duty_$(CORNER)

monitor: netlists cosim
	$(PYTHON) -m lickstart.benches.monitor --corner $(CORNER) --out $(BUILD)/runs/monitor_$(CORNER)

# The loop bench at CORNER and RATIO (32 by default): the logic's calibration around the model, the settling
# run, and the transistor run with its phase step, standby and restart
RATIO ?= 32

restart: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --ratio $(RATIO) --out $(BUILD)/runs/loop_$(CORNER)_$(RATIO)

# The loop bench's transistor run with its standby and restart at ratios 24 and 28 at every corner, the six side
# by side, each after block fits in its own band on two workers, recorded in doc/runs/restart_ratios.txt
ratios: netlists cosim
	$(PYTHON) -m lickstart.ratios --out $(BUILD)/runs/ratios

# A tracking band move across the carry from coarse 63 to 64, which toggles all seven bits, at tt and
# ratio 24 with the supply set so that the lock code at 63 lies just past the narrow gear's upper margin: on
# transistors and around the model from the same register writes, recorded in doc/runs/band_move_tt.txt
BAND_AT    := vdd=0.68488
BAND_UNITS := 55

band-move: netlists cosim
	$(PYTHON) -m lickstart.band --corner tt --at $(BAND_AT) --ratio 24 --coarse 63 --units $(BAND_UNITS) \
	    --workers 2 --out $(BUILD)/runs/band_move

# The model bench: block fits and noise sources at CORNER on three workers, the loop's noise model, the
# logic's cold start around it, and the phase noise plot
model: netlists
	$(PYTHON) -m lickstart.benches.model --corner $(CORNER) --workers 3 --out $(BUILD)/runs/model_$(CORNER)
	$(PYTHON) -m lickstart.plots noise $(BUILD)/runs/model_$(CORNER)/phase_noise.json doc/img/phase_noise_$(CORNER).png

# A locked gear's bandwidth, sigma and margins with the lock code moved over one fine unit, from a model
# bench's run folder (RUN, the model target's folder at CORNER by default; GEAR wide or narrow).
position:
	$(PYTHON) -m lickstart.position $(or $(RUN),$(BUILD)/runs/model_$(CORNER)) --gear $(or $(GEAR),wide)

# Operating limits from the model at every corner and ratio, written into the tables of doc/limits.rst
.PHONY: limits
limits:
	$(PYTHON) -m lickstart.limits --out $(BUILD)/runs/limits --doc doc/limits.rst

# Ring ISF and device noise, refbuf and detector noise. CHECKS=1 adds the ISF's step and linearity runs.
.PHONY: sources
sources: netlists
	$(PYTHON) -m lickstart.sources --corner $(CORNER) --out $(BUILD)/runs/sources_$(CORNER) $(if $(CHECKS),--checks)

# The ring's phase noise again from a seeded transient-noise run at CORNER, at the lock code of the
# signoff run of 34696cf, beside the ISF estimate at that code; the floor run beside the noise run.
# STEP_CHECK=1 adds the noise run at half the step over its first 1000 cycles, TEST_CURRENTS=1 the
# flicker conversion of each device kind.
LOCK_CODE.tt := 33 44
LOCK_CODE.ss := 8 46
LOCK_CODE.ff := 61 20
TNOISE_WORKERS ?= 2

.PHONY: ring-noise-check
ring-noise-check: netlists
	$(if $(LOCK_CODE.$(CORNER)),,$(error no lock code for corner $(CORNER)))
	$(PYTHON) -m lickstart.tnoise --corner $(CORNER) --coarse $(word 1,$(LOCK_CODE.$(CORNER))) \
	    --units $(word 2,$(LOCK_CODE.$(CORNER))) --workers $(TNOISE_WORKERS) --out $(BUILD)/runs/tnoise_$(CORNER) \
	    --record doc/runs/ring_noise_check_$(CORNER).txt $(if $(STEP_CHECK),--step-check) \
	    $(if $(TEST_CURRENTS),--test-currents)

# Block fits of the phase-domain loop model, the three corners side by side with two ngspice runs each
MODEL_CORNERS := tt ss ff
MODEL_WORKERS ?= 2

model-parameters: netlists
	$(MAKE) --no-print-directory -j3 $(addprefix model-parameters-,$(MODEL_CORNERS))

model-parameters-%:
	rm -rf $(BUILD)/runs/blockfit_$*
	$(PYTHON) -m lickstart.blockfit --corner $* --workers $(MODEL_WORKERS) --by "make model-parameters" \
	    --out $(BUILD)/runs/blockfit_$* --write tests/cases/model_$*.json

# ---------------------------------------------------------------------------
# datasheet
# ---------------------------------------------------------------------------
# The electrical characteristics of doc/datasheet.rst from a signoff run's
# report.json, with spec/values.csv beside it. A report names neither its
# commit nor its date, so RUN_NAME and RUN_DATE give them.
.PHONY: datasheet datasheet-plots

REPORT        ?= $(BUILD)/signoff/lickstart/report.json
NOISE_CORNERS ?= tt ss ff

datasheet:
	$(if $(RUN_NAME),,$(error RUN_NAME=<commit of the run> is needed))
	$(if $(RUN_DATE),,$(error RUN_DATE=<YYYY-MM-DD of the run> is needed))
	$(PYTHON) -m lickstart.datasheet $(REPORT) --run-name $(RUN_NAME) --run-date $(RUN_DATE) --doc doc/datasheet.rst

# The datasheet's plots from a signoff run's folder (RUN, build/signoff/lickstart by default)
datasheet-plots:
	$(PYTHON) -m lickstart.plots tuning-corners $(or $(RUN),$(BUILD)/signoff/lickstart)/spec/ring doc/img/ring_tuning.png
	$(PYTHON) -m lickstart.plots restart $(or $(RUN),$(BUILD)/signoff/lickstart)/spec/loop doc/img/restart_transient.png
	$(PYTHON) -m lickstart.plots lock $(or $(RUN),$(BUILD)/signoff/lickstart)/spec/loop/tt/loop.json \
	    doc/img/lock_transient.png
	$(foreach corner,$(NOISE_CORNERS),$(PYTHON) -m lickstart.plots noise \
	    $(or $(RUN),$(BUILD)/signoff/lickstart)/spec/model/$(corner)/phase_noise.json \
	    doc/img/phase_noise_$(corner).png &&) true

# ---------------------------------------------------------------------------
# output load
# ---------------------------------------------------------------------------
# The gate and duty benches at every corner with the signoff load at the
# buffer and each heavier ck_tx load behind each route length, one run at a
# time, and their table as the last section of doc/limits.rst. As with the
# crossings, each run records its exit status and never stops make.
.PHONY: load-report load-runs

LOAD_DIR     := $(BUILD)/load
LOAD_DOC     ?= doc/limits.rst
LOAD_CORNERS := tt ss ff
LOAD_SIGNOFF := 10
LOAD_VALUES  := 20 40
LOAD_ROUTES  := 10 50
LOAD_JOBS    ?= 1
LOAD_RUNS     = $(foreach bench,gate duty,$(foreach corner,$(LOAD_CORNERS),\
                $(LOAD_DIR)/$(bench)_$(corner)_$(LOAD_SIGNOFF).status \
                $(foreach route,$(LOAD_ROUTES),$(foreach load,$(LOAD_VALUES),\
                $(LOAD_DIR)/$(bench)_$(corner)_$(load)_$(route).status))))

load-report: netlists
	rm -rf $(LOAD_DIR)
	$(MAKE) --no-print-directory -j$(LOAD_JOBS) load-runs
	$(PYTHON) -m lickstart.output_load $(LOAD_DIR) $(LOAD_DOC) $(addprefix --corner ,$(LOAD_CORNERS)) \
	    $(addprefix --route ,$(LOAD_ROUTES))

load-runs: $(LOAD_RUNS)

# one bench at one corner and load, from the name BENCH_CORNER_LOAD or BENCH_CORNER_LOAD_ROUTE
$(LOAD_RUNS): $(LOAD_DIR)/%.status:
	@mkdir -p $(@D)
	$(PYTHON) -m lickstart.benches.$(word 1,$(subst _, ,$*)) --corner $(word 2,$(subst _, ,$*)) \
	    --load $(word 3,$(subst _, ,$*)) $(addprefix --route ,$(word 4,$(subst _, ,$*))) \
	    --out $(LOAD_DIR)/$* >$(LOAD_DIR)/$*.out 2>$(LOAD_DIR)/$*.err; echo $$? >$@

# ---------------------------------------------------------------------------
# corner crossings
# ---------------------------------------------------------------------------
# A crossing is a corner with some conditions moved off it. Each run records
# its output and exit status and never stops make, so that a failed block
# still reaches the table as a failure.
comma         := ,
CROSSING_DIR  := $(BUILD)/crossings
CROSSING_DOC  ?= doc/runs/crossings.rst
CROSSINGS     ?= ss_cold ff_hot ss_rc_low ff_rc_high
BENCHES       ?= ring gate duty
DRIVERS       ?= refbuf retimer bbpd div4 div678 cntfe

# crossing conditions
corner.ss_cold     := ss
at.ss_cold         := temp=-40,vdd=0.665
corner.ff_hot      := ff
at.ff_hot          := temp=125,vdd=0.665
corner.ss_rc_low   := ss
at.ss_rc_low       := rscale=0.8,cscale=0.8
corner.ff_rc_high  := ff
at.ff_rc_high      := rscale=1.2,cscale=1.2

BENCH_RUNS  = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(BENCHES),$(CROSSING_DIR)/$(crossing)/$(bench).status))
DRIVER_RUNS = $(foreach crossing,$(CROSSINGS),$(foreach driver,$(DRIVERS),$(CROSSING_DIR)/$(crossing)/$(driver).status))

crossings: netlists
	rm -rf $(CROSSING_DIR)
	$(MAKE) --no-print-directory -j4 crossing-runs
	$(PYTHON) -m lickstart.crossings $(CROSSING_DIR) $(CROSSING_DOC) \
	    $(foreach crossing,$(CROSSINGS),--crossing $(crossing)=$(corner.$(crossing)):$(at.$(crossing))) \
	    $(addprefix --bench ,$(BENCHES)) $(addprefix --driver ,$(DRIVERS))

crossing-runs: $(BENCH_RUNS) $(DRIVER_RUNS)

# one bench at one crossing
$(BENCH_RUNS): $(CROSSING_DIR)/%.status:
	@mkdir -p $(@D)
	signoff sim signoff/lickstart.toml $(*F) -j 1 --corner $(corner.$(*D)) \
	    $(addprefix --at ,$(subst $(comma), ,$(at.$(*D)))) --out $(CROSSING_DIR)/$*.signoff \
	    >$(CROSSING_DIR)/$*.out 2>$(CROSSING_DIR)/$*.err; echo $$? >$@

$(DRIVER_RUNS): $(CROSSING_DIR)/%.status:
	@mkdir -p $(@D)
	$(PYTHON) -m lickstart.benches.$(*F) --corner $(corner.$(*D)) --at $(at.$(*D)) --out $(CROSSING_DIR)/$* \
	    >$(CROSSING_DIR)/$*.out 2>$(CROSSING_DIR)/$*.err; echo $$? >$@

# ---------------------------------------------------------------------------
# doubled ring wire load
# ---------------------------------------------------------------------------
# Each bench runs at tt, ss and ff with ring_wire = 2, one run after another,
# and the report sets its figures beside those of a run at ring_wire = 1: the
# report.json of a whole signoff run, or the folders of wire-base. signoff's
# parallel runs are set for each bench so that about three ngspice processes
# run at a time with the bench's own workers. The model bench cannot be told
# fewer under signoff, and its bias and ISF runs add four beside its block runs,
# so WIRE_CPUS (a taskset list such as 5,6,7) pins every run to those
# processors instead, and make -j may then run them side by side.
#
# The loop bench runs one corner at a time: signoff gives no row a figure at
# any corner when one corner's run fails, and its runs are the longest.
WIRE_DIR     := $(BUILD)/wire
WIRE_CPUS    ?=
WIRE_DOC     ?= doc/wire_loads.rst
WIRE_CORNERS := tt ss ff
WIRE_WHOLE   := ring gate duty monitor model
WIRE_SPLIT   := loop
WIRE_NAMES   := $(WIRE_WHOLE) $(foreach bench,$(WIRE_SPLIT),$(addprefix $(bench)-,$(WIRE_CORNERS)))
BASE         ?= $(BUILD)/signoff/lickstart/report.json

jobs.ring    := 3
jobs.gate    := 3
jobs.duty    := 3
jobs.monitor := 1
jobs.model   := 1
jobs.loop    := 1

WIRE_RUNS := $(addprefix wire-,$(WIRE_NAMES))
BASE_RUNS := $(addprefix wire-base-,$(WIRE_NAMES))

.PHONY: wire-report wire-doc wire-base $(WIRE_RUNS) $(BASE_RUNS)

wire-report: $(WIRE_RUNS)
	$(MAKE) --no-print-directory wire-doc

# A report.json names neither its commit nor its date, so BASE_COMMIT and BASE_DATE give them.
wire-doc:
	$(PYTHON) -m lickstart.wire_report $(addprefix --base ,$(BASE)) \
	    $(if $(BASE_COMMIT),--base-commit $(BASE_COMMIT)) $(if $(BASE_DATE),--base-date $(BASE_DATE)) \
	    $(addprefix --wire ,$(addprefix $(WIRE_DIR)/,$(WIRE_NAMES))) --out $(WIRE_DOC)

wire-base: $(BASE_RUNS)

# One bench at its corners. A missed row or a failed corner still ends in the
# table, so the run's status is kept beside its folder with the commit and
# date, and make goes on.
$(WIRE_RUNS): wire-%: netlists cosim
	@mkdir -p $(WIRE_DIR)
	rm -rf $(WIRE_DIR)/$*
	$(call wire-sim,$*,$(WIRE_DIR)/$*,--at ring_wire=2)

$(BASE_RUNS): wire-base-%: netlists cosim
	@mkdir -p $(WIRE_DIR)/base
	rm -rf $(WIRE_DIR)/base/$*
	$(call wire-sim,$*,$(WIRE_DIR)/base/$*,)

# run NAME (BENCH or BENCH-CORNER), its folder and the conditions moved
wire-bench   = $(firstword $(subst -, ,$(1)))
wire-corners = $(or $(word 2,$(subst -, ,$(1))),$(subst $(space),$(comma),$(WIRE_CORNERS)))
space        := $(subst ,, )

define wire-sim
printf 'commit %s\ndate %s\n' "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with changes')" \
    "$$(date -u +%F)" >$(2).stamp
/usr/bin/time -q -f '%e %U %S' -o $(2).time $(if $(WIRE_CPUS),taskset -c $(WIRE_CPUS)) \
    signoff sim signoff/lickstart.toml $(call wire-bench,$(1)) -j $(jobs.$(call wire-bench,$(1))) \
    --corner $(call wire-corners,$(1)) $(3) --out $(2) >$(2).out 2>&1; echo $$? >$(2).status
endef
