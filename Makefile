# sigtag build
#
# Everything lands in build/, which is never committed.

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG      := signoff/sigtag.toml
CORNER      ?= tt
SIGNOFF_JOBS ?= 3
PYTHON      ?= python3
BUILD       := build

LEAVES      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS    := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: help all netlists generated encoder stimulus test signoff power-long clean

help:
	@echo "make netlists        xschem leaf cells into build/netlist"
	@echo "make encoder         synthesise the hit encoder into build/encoder"
	@echo "make stimulus        bench stimulus and presets into build/stim"
	@echo "make generated       top and array netlists into build/gen"
	@echo "make all             everything the benches need"
	@echo "make bench-NAME      one bench at CORNER (default tt) through signoff sim"
	@echo "make power-long      the power bench over its full 8.5 us timeline at tt"
	@echo "make test            unit tests of the bench tools"
	@echo "make signoff         signoff run on $(CONFIG)"

all: netlists generated encoder stimulus

# leaf cells
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# top and array netlists, rebuilt for signoff's comparison with the committed ones
generated:
	$(PYTHON) tools/gen_netlists.py --out $(BUILD)/gen

# hit encoder
encoder: $(BUILD)/encoder/sigtag_encoder.spice

$(BUILD)/encoder/sigtag_encoder.spice: rtl/sigtag_encoder.sv $(wildcard synth/*) $(CONFIG)
	bash synth/encoder.sh $(BUILD)/encoder
	@# every kit cell of the encoder netlist must be simulated from its extracted layout
	@for cell in $$(cat $(BUILD)/encoder/cells.txt); do \
	    grep -q "name = \"$$cell\"" $(CONFIG) || { echo "$$cell has no [[cell]] entry in $(CONFIG)"; exit 1; }; \
	done

# bench stimulus, presets and expected lookups
SCENARIOS   := macro macro_full energy search
stimulus: $(SCENARIOS:%=$(BUILD)/stim/%.inc) $(BUILD)/stim/power.inc $(BUILD)/stim/power_long.inc \
          $(BUILD)/stim/leakage.inc $(BUILD)/stim/setup_sweep.inc

$(BUILD)/stim/%.inc: tests/cases/%.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D)

# power lookups three cycles apart, then 20 idle cycles; benches/power.sp composes the average
$(BUILD)/stim/power.inc: tests/cases/power.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --pack 3 20

$(BUILD)/stim/power_long.inc: tests/cases/power.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --name power_long

$(BUILD)/stim/leakage.inc: tests/cases/leakage.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --presets-only xarray

$(BUILD)/stim/setup_sweep.inc: tools/setup_sweep.py
	$(PYTHON) tools/setup_sweep.py --out $(@D)

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# long runs kept outside CI, each the reference of a shortened bench
power-long: all
	signoff sim $(CONFIG) power -D power_deck=power_long --corner tt --out $(BUILD)/signoff/power_long

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

clean:
	rm -rf $(BUILD)
