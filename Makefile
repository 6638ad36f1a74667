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

.PHONY: all netlists cosim

all: netlists cosim

# leaf cells
netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

# d_cosim images of the closed loop and of the monitor bench; the package
# file of the closed loop must come first
cosim: $(BUILD)/cosim/loop_cosim.vvp $(BUILD)/cosim/monitor_cosim.vvp

$(BUILD)/cosim/loop_cosim.vvp: $(COSIM)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s loop_cosim -o $@ $(COSIM)

$(BUILD)/cosim/monitor_cosim.vvp: $(MONITOR)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s monitor_cosim -o $@ $(MONITOR)

# ---------------------------------------------------------------------------
# checks and benches
# ---------------------------------------------------------------------------
.PHONY: restart restart-6ghz
.PHONY: check acquisition lock lock-full ring gate duty monitor logic model model-parameters crossings crossing-runs

check: netlists cosim
	$(PYTHON) -m pytest -q tests

acquisition:
	$(PYTHON) -m lickstart.acquisition

lock: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --out $(BUILD)/runs/lock_$(CORNER)
	$(PYTHON) -m lickstart.plots lock $(BUILD)/runs/lock_$(CORNER)/loop.json doc/img/lock_transient.png

lock-full: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --full $(if $(CYCLES),--cycles $(CYCLES)) --out $(BUILD)/runs/full_$(CORNER)

logic:
	$(PYTHON) -m lickstart.benches.logic --out $(BUILD)/runs/logic

ring: netlists
	$(PYTHON) -m lickstart.benches.ring --corner $(CORNER) --out $(BUILD)/runs/ring_$(CORNER)

gate: netlists
	$(PYTHON) -m lickstart.benches.gate --corner $(CORNER) --out $(BUILD)/runs/gate_$(CORNER)

duty: netlists
	$(PYTHON) -m lickstart.benches.duty --corner $(CORNER) --out $(BUILD)/runs/duty_$(CORNER)

monitor: netlists cosim
	$(PYTHON) -m lickstart.benches.monitor --corner $(CORNER) --out $(BUILD)/runs/monitor_$(CORNER)

# Standby and restart on transistors after the logic's own calibration around the model
RATIO           ?= 32
RESTART_WORKERS ?= 3

restart: netlists cosim
	$(PYTHON) -m lickstart.benches.restart --corner $(CORNER) --ratio $(RATIO) --workers $(RESTART_WORKERS) \
	    --out $(BUILD)/runs/restart_$(CORNER)_$(RATIO)

# The 6.0 GHz restarts at ss and ff side by side, recorded with their failures
RESTART_6GHZ     := ss ff
RESTART_6GHZ_DIR := $(BUILD)/runs/restart_6ghz

restart-6ghz: netlists cosim
	rm -rf $(RESTART_6GHZ_DIR)
	$(MAKE) --no-print-directory -j2 $(addprefix $(RESTART_6GHZ_DIR)/,$(addsuffix .status,$(RESTART_6GHZ)))
	{ echo "# written by 'make restart-6ghz' (python3 -m lickstart.benches.restart --ratio 24) on $$(date -u +%F)"; \
	  echo "# schematic, every analog block on transistors, the filter in d_cosim, --workers $(RESTART_WORKERS) at each corner"; \
	  for corner in $(RESTART_6GHZ); do \
	      echo; echo "[$$corner] exit status $$(cat $(RESTART_6GHZ_DIR)/$$corner.status)"; \
	      grep ' = ' $(RESTART_6GHZ_DIR)/$$corner.out || true; \
	      grep '^restart:' $(RESTART_6GHZ_DIR)/$$corner.err || true; \
	  done; } >doc/runs/restart_6ghz.txt
	cat doc/runs/restart_6ghz.txt

$(RESTART_6GHZ_DIR)/%.status:
	@mkdir -p $(@D)
	$(PYTHON) -m lickstart.benches.restart --corner $* --ratio 24 --workers $(RESTART_WORKERS) --out $(RESTART_6GHZ_DIR)/$* \
	    >$(RESTART_6GHZ_DIR)/$*.out 2>$(RESTART_6GHZ_DIR)/$*.err; echo $$? >$@
# The model bench: block fits and noise sources at CORNER on three workers, the loop's noise model, the
# logic's cold start around it, and the phase noise plot
model: netlists
	$(PYTHON) -m lickstart.benches.model --corner $(CORNER) --workers 3 --out $(BUILD)/runs/model_$(CORNER)
	$(PYTHON) -m lickstart.plots noise $(BUILD)/runs/model_$(CORNER)/phase_noise.json doc/img/phase_noise_$(CORNER).png

# Ring ISF and device noise, refbuf and detector noise. CHECKS=1 adds the ISF's step and linearity runs.
.PHONY: sources
sources: netlists
	$(PYTHON) -m lickstart.sources --corner $(CORNER) --out $(BUILD)/runs/sources_$(CORNER) $(if $(CHECKS),--checks)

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
