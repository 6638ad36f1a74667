# ---------------------------------------------------------------------------
# Makefile  lickstart build, benches and checks
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
LEAVES  := $(wildcard xschem/*.sch)
NETLIST := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(LEAVES))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists

all: netlists

# leaf cells
netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }
