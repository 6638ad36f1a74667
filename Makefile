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

.PHONY: all netlists cosim

all: netlists cosim

# leaf cells
netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) $(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

# closed-loop image for d_cosim; the package file must come first
cosim: $(BUILD)/cosim/loop_cosim.vvp

$(BUILD)/cosim/loop_cosim.vvp: $(COSIM)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s loop_cosim -o $@ $(COSIM)

# ---------------------------------------------------------------------------
# checks and benches
# ---------------------------------------------------------------------------
.PHONY: check acquisition lock lock-full ring gate duty

check: netlists cosim
	$(PYTHON) -m pytest -q tests

acquisition:
	$(PYTHON) -m lickstart.acquisition

lock: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --out $(BUILD)/runs/lock_$(CORNER)
	$(PYTHON) -m lickstart.plots lock $(BUILD)/runs/lock_$(CORNER)/loop.json doc/img/lock_transient.png

lock-full: netlists cosim
	$(PYTHON) -m lickstart.loop --corner $(CORNER) --full $(if $(CYCLES),--cycles $(CYCLES)) --out $(BUILD)/runs/full_$(CORNER)

ring: netlists
	$(PYTHON) -m lickstart.benches.ring --corner $(CORNER) --out $(BUILD)/runs/ring_$(CORNER)

gate: netlists
	$(PYTHON) -m lickstart.benches.gate --corner $(CORNER) --out $(BUILD)/runs/gate_$(CORNER)

duty: netlists
	$(PYTHON) -m lickstart.benches.duty --corner $(CORNER) --out $(BUILD)/runs/duty_$(CORNER)
