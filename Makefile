# sigtag build
#
# Everything lands in build/, which is never committed.

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
CONFIG      := signoff/sigtag.toml
CORNER      ?= tt
SIGNOFF_JOBS ?= 3
PYTHON      ?= python3
BUILD       := build

LEAVES      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS    := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: help all netlists generated encoder stimulus layout strikes tile-png test signoff clean

help:
	@echo "make netlists        xschem leaf cells into build/netlist"
	@echo "make encoder         synthesise the hit encoder into build/encoder"
	@echo "make stimulus        bench stimulus and presets into build/stim"
	@echo "make generated       top and array netlists into build/gen"
	@echo "make all             everything the benches need"
	@echo "make layout          the drawn tile, its drain groups and report into build/layout"
	@echo "make strikes         seu, glitch and tile_seu decks from the tile's drain groups"
	@echo "make tile-png        doc/sigtag_tile.png from the drawn tile"
	@echo "make bench-NAME      one bench at CORNER (default tt) through signoff sim"
	@echo "make test            unit tests of the bench tools"
	@echo "make signoff         signoff run on $(CONFIG)"

all: netlists generated encoder stimulus layout strikes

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
SCENARIOS   := macro macro_full energy power search
stimulus: $(SCENARIOS:%=$(BUILD)/stim/%.inc) $(BUILD)/stim/leakage.inc $(BUILD)/stim/setup_sweep.inc

$(BUILD)/stim/%.inc: tests/cases/%.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D)

$(BUILD)/stim/leakage.inc: tests/cases/leakage.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --presets-only xarray

$(BUILD)/stim/setup_sweep.inc: tools/setup_sweep.py
	$(PYTHON) tools/setup_sweep.py --out $(@D)

# drawn tile
layout: $(BUILD)/layout/sigtag_tile.gds

$(BUILD)/layout/sigtag_tile.gds: layout/sigtag_tile.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1 \
	    || { rm -f $@; tail -n 5 $(@D)/magic.log; exit 1; }
	@cat $(@D)/sigtag_tile.report

$(BUILD)/layout/sigtag_tile.nodes: $(BUILD)/layout/sigtag_tile.gds

# strike decks, from the drain groups that the layout script reads back from its geometry
strikes: $(BUILD)/strikes/seu.sp

$(BUILD)/strikes/seu.sp: $(BUILD)/layout/sigtag_tile.nodes tools/strike_decks.py tools/drain_groups.py
	$(PYTHON) tools/strike_decks.py $< --out $(@D)

tile-png: $(BUILD)/layout/sigtag_tile.gds
	$(KLAYOUT_PY) layout/tile_png.py $< doc/sigtag_tile.png

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

clean:
	rm -rf $(BUILD)
