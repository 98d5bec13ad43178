# sigtag build
#
# Everything lands in build/, which is never committed.

SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG      := signoff/sigtag.toml
CORNER      ?= tt
PYTHON      ?= python3
BUILD       := build

LEAVES      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS    := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: help all netlists encoder stimulus test signoff clean

help:
	@echo "make netlists        xschem leaf cells into build/netlist"
	@echo "make encoder         synthesise the hit encoder into build/encoder"
	@echo "make stimulus        bench stimulus and presets into build/stim"
	@echo "make all             everything the benches need"
	@echo "make bench-NAME      one bench at CORNER (default tt) through signoff sim"
	@echo "make test            unit tests of the bench tools"
	@echo "make signoff         signoff run on $(CONFIG)"

all: netlists encoder stimulus

# leaf cells
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# hit encoder
encoder: $(BUILD)/encoder/sigtag_encoder.spice

$(BUILD)/encoder/sigtag_encoder.spice: rtl/sigtag_encoder.sv $(wildcard synth/*)
	bash synth/encoder.sh $(BUILD)/encoder

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
