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

.PHONY: help all netlists generated encoder stimulus layout strikes tile-png test signoff converge crossings \
        power-long plots model-energy share capture-window seu-mismatch clean

help:
	@echo "make netlists        xschem leaf cells into build/netlist"
	@echo "make encoder         the hit encoder through ORFS into build/flow, its netlist into build/encoder"
	@echo "make stimulus        bench stimulus and presets into build/stim"
	@echo "make generated       top and array netlists into build/gen"
	@echo "make all             everything the benches need"
	@echo "make layout          the drawn tile, its drain groups and report into build/layout"
	@echo "make strikes         seu, glitch and tile_seu decks from the tile's drain groups"
	@echo "make tile-png        doc/sigtag_tile.png from the drawn tile"
	@echo "make plots           the datasheet's lookup and strike plots from a signoff run (PLOT_BUILD)"
	@echo "make bench-NAME      one bench at CORNER (default tt) through signoff sim"
	@echo "make power-long      the power bench over its full 8.5 us timeline at tt"
	@echo "make test            unit tests of the bench tools"
	@echo "make signoff         signoff run on $(CONFIG)"
	@echo "make converge        search, write and seu with gear and a finer step, against the sign-off settings"
	@echo "make crossings       each block's shortest bench at the corner crossings, and macro slow and hot"
	@echo "make model-energy    the model's energy and leakage against the energy and leakage decks at tt"
	@echo "make share           the sharing margin of the extracted tile at every corner (make -j2 share)"
	@echo "make capture-window  strikes on the path at every offset of a lookup, each target and corner (make -j3)"
	@echo "make seu-mismatch    the seu deck under the kit's mismatch, 10 fixed seeds at ss and sf, beside its nominal run"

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

# hit encoder, through the stock ORFS flow
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/sigtag_encoder/base
KIT_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

encoder: $(BUILD)/encoder/sigtag_encoder.spice

$(FLOW_RESULTS)/6_final.odb: rtl/sigtag_encoder.sv flow/encoder/config.mk flow/encoder/constraint.sdc \
                             flow/encoder/run.sh
	bash flow/encoder/run.sh

$(BUILD)/encoder/sigtag_encoder.spice: $(FLOW_RESULTS)/6_final.odb flow/encoder/netlist.tcl \
                                       tools/encoder_netlist.py $(CONFIG)
	@mkdir -p $(@D)
	FLOW_RESULTS=$(FLOW_RESULTS) NETLIST_DIR=$(@D) \
	    openroad -exit -no_init -threads 1 flow/encoder/netlist.tcl > $(@D)/netlist.log 2>&1 \
	    || { tail -n 20 $(@D)/netlist.log; exit 1; }
	@cat $(@D)/corner_slack.txt
	$(PYTHON) tools/encoder_netlist.py write $(@D)/sigtag_encoder.cdl $(FLOW_RESULTS)/6_final.spef \
	    $(KIT_SPICE) $@ $(@D)/cells.txt
	cp $(FLOW_RESULTS)/6_final.v $(@D)/sigtag_encoder.v
	@# every kit cell of the encoder netlist must be simulated from its extracted layout
	@for cell in $$(cat $(@D)/cells.txt); do \
	    grep -q "name = \"$$cell\"" $(CONFIG) || { echo "$$cell has no [[cell]] entry in $(CONFIG)"; rm -f $@; exit 1; }; \
	done

# bench stimulus, presets and expected lookups
SCENARIOS   := macro macro_full energy search
stimulus: $(SCENARIOS:%=$(BUILD)/stim/%.inc) $(BUILD)/stim/power.inc $(BUILD)/stim/power_long.inc \
          $(BUILD)/stim/leakage.inc $(BUILD)/stim/setup_sweep.inc $(BUILD)/stim/model_path.inc \
          $(BUILD)/stim/capture_window.inc

$(BUILD)/stim/%.inc: tests/cases/%.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D)

# power lookups three cycles apart, then 20 idle cycles; benches/power.sp composes the average
$(BUILD)/stim/power.inc: tests/cases/power.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --pack 3 20

$(BUILD)/stim/power_long.inc: tests/cases/power.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --name power_long

# the model's path deck holds entries 14 and 15 alone
$(BUILD)/stim/model_path.inc: tests/cases/model_path.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --array xrows --entries 14 15

# the capture decks strike entries 14 and 15 on the same path
$(BUILD)/stim/capture_window.inc: tests/cases/capture_window.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --array xrows --entries 14 15

$(BUILD)/stim/leakage.inc: tests/cases/leakage.txt tools/stimulus.py
	$(PYTHON) tools/stimulus.py $< --out $(@D) --presets-only xarray

$(BUILD)/stim/setup_sweep.inc: tools/setup_sweep.py
	$(PYTHON) tools/setup_sweep.py --out $(@D)

# drawn tile
layout: $(BUILD)/layout/sigtag_tile.gds

# the tile, then four of them abutted at its pitch
$(BUILD)/layout/sigtag_tile.gds: layout/sigtag_tile.tcl layout/sigtag_tile_2x2.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/magic.log 2>&1 \
	    || { rm -f $@; tail -n 5 $(@D)/magic.log; exit 1; }
	@cat $(@D)/sigtag_tile.report
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sigtag_tile_2x2.tcl < /dev/null > $(@D)/magic_2x2.log 2>&1 \
	    || { rm -f $@; tail -n 8 $(@D)/magic_2x2.log; exit 1; }
	@cat $(@D)/2x2/sigtag_tile_2x2.report

$(BUILD)/layout/sigtag_tile.nodes: $(BUILD)/layout/sigtag_tile.gds

# strike decks, from the drain groups that the layout script reads back from its geometry
strikes: $(BUILD)/strikes/seu.sp

$(BUILD)/strikes/seu.sp: $(BUILD)/layout/sigtag_tile.nodes tools/strike_decks.py tools/drain_groups.py
	$(PYTHON) tools/strike_decks.py $< --out $(@D)

tile-png: $(BUILD)/layout/sigtag_tile.gds
	$(KLAYOUT_PY) layout/tile_png.py $< doc/sigtag_tile.png

# datasheet plots from the runs under PLOT_BUILD (a CI clone's build folder, for example);
# matplotlib goes into a virtual environment of the build, since the machines lack it
PLOT_BUILD  ?= $(BUILD)
VENV        := $(BUILD)/venv

plots: $(VENV)/bin/matplotlib.stamp
	$(VENV)/bin/python tools/plots.py $(PLOT_BUILD)/signoff/sigtag/spec \
	    --expect $(PLOT_BUILD)/stim/search.expect --out doc

$(VENV)/bin/matplotlib.stamp:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib
	touch $@

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# long runs kept outside CI, each the reference of a shortened bench
power-long: all
	signoff sim $(CONFIG) power -D power_deck=power_long --corner tt --out $(BUILD)/signoff/power_long

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# Time-step convergence, outside CI. The search runs are whole-macro decks and run one after
# the other; the refined search takes several times the CPU of the sign-off one.
CONVERGE    := $(BUILD)/converge
CONVERGE_RUNS := search:--corner=tt write:--corner=ss:--samples=0 seu:--corner=tt

converge: all
	$(PYTHON) tools/converge.py variant --out $(CONVERGE)
	@for run in $(CONVERGE_RUNS); do \
	    bench=$${run%%:*}; options=$$(echo $${run#*:} | tr ':' ' '); \
	    for settings in ci:$(CONFIG) fine:$(CONVERGE)/sigtag.toml; do \
	        out=$(BUILD)/signoff/converge_$${settings%%:*}_$$bench; \
	        echo "signoff sim $${settings#*:} $$bench $$options --out $$out"; \
	        /usr/bin/time -v -o $(CONVERGE)/$${settings%%:*}_$$bench.time \
	            signoff sim $${settings#*:} $$bench $$options --out $$out || exit 1; \
	    done; \
	done
	@grep -H "User time\|System time" $(CONVERGE)/*.time
	@for bench in search write seu; do \
	    $(PYTHON) tools/converge.py compare $(BUILD)/signoff/converge_ci_$$bench \
	        $(BUILD)/signoff/converge_fine_$$bench \
	        $$(case $$bench in search) echo search.delay_ns search.setup_ns search.settle_ns;; \
	           write) echo write.time_ns;; seu) echo seu.recovery_ns;; esac) \
	        > $(CONVERGE)/$$bench.md || status=1; \
	    cat $(CONVERGE)/$$bench.md; \
	done; exit $${status:-0}

# Corner crossings that the specification's ranges allow, outside CI: slow and hot, fast and hot
# at low supply, fast and cold. Every run is kept, failed ones too, and listed in the summary.
# A run is BENCH@NAME:OPTION:OPTION; write runs its nominal sample, without mismatch.
CROSSINGS   := $(BUILD)/crossings
CROSSING_BENCHES := seu write decoder sldrv glitch glitch_tree encoder_check
CROSSING_CORNERS := ss_105C:--corner=ss:--at=temp=105 ff_1v62:--corner=ff:--at=vdd=1.62 \
                    ff_m40C:--corner=ff:--at=temp=-40
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(bench)@$(corner))) \
                 macro@ss_105C:--corner=ss:--at=temp=105

crossings: all
	@mkdir -p $(CROSSINGS)
	@status=0; \
	for run in $(CROSSING_RUNS); do \
	    bench=$${run%%@*}; corner=$${run#*@}; name=$${bench}_$${corner%%:*}; \
	    options="$$(echo $${corner#*:} | tr ':' ' ') $$([ $$bench = write ] && echo --samples=0)"; \
	    echo "signoff sim $(CONFIG) $$bench $$options"; \
	    /usr/bin/time -v -o $(CROSSINGS)/$$name.time \
	        signoff sim $(CONFIG) $$bench $$options --out $(BUILD)/signoff/crossing_$$name \
	        > $(CROSSINGS)/$$name.txt 2>&1 || { echo "  failed"; status=1; }; \
	    echo "$$name: $$(awk '/User time|System time/ {cpu += $$NF} END {print cpu}' \
	        $(CROSSINGS)/$$name.time) s of CPU" >> $(CROSSINGS)/summary.new; \
	    grep -h "^row \|rror\|failed" $(CROSSINGS)/$$name.txt >> $(CROSSINGS)/summary.new; \
	    cat $(BUILD)/signoff/crossing_$$name/spec/*/*/*.log 2>/dev/null \
	        | grep "^[a-z_0-9]* = [-0-9]" | tr '\n' ' ' >> $(CROSSINGS)/summary.new; \
	    echo >> $(CROSSINGS)/summary.new; \
	done; \
	mv $(CROSSINGS)/summary.new $(CROSSINGS)/summary.txt; \
	cat $(CROSSINGS)/summary.txt; exit $$status

# Capture window, outside CI: each target of the capture decks struck across both sampling edges
# of its own lookup, one deck a target. The cell targets run with 150 fC and 1 pC at tt
# (build/strikes/capture_window_TARGET.sp) and with 1 pC elsewhere (capture_window_1pc_TARGET.sp),
# every cell target at ss and sf and group 1 of each cell at ff and fs; four tree targets run at
# tt. Each run's window lines, counts and CPU go to build/capture_window/summary.txt; a run whose
# lookups or strikes fail their checks, or that prints no counts, fails the target.
WINDOW        := $(BUILD)/capture_window
WINDOW_CELLS  := e15_b15_g1 e15_b15_g2 e14_b15_g1 e14_b15_g2 e14_b12_g1 e14_b12_g2
WINDOW_GROUP1 := e15_b15_g1 e14_b15_g1 e14_b12_g1
WINDOW_TREES  := e15_ematch e14_ematch e15_group3_b e14_group3_b
WINDOW_RUNS   := $(foreach target,$(WINDOW_CELLS),window-tt-$(target)) \
                 $(foreach corner,ss sf,$(foreach target,$(WINDOW_CELLS),window-$(corner)-$(target))) \
                 $(foreach target,$(WINDOW_TREES),window-tt-$(target)) \
                 $(foreach corner,ff fs,$(foreach target,$(WINDOW_GROUP1),window-$(corner)-$(target)))

capture-window: $(WINDOW_RUNS)
	@for run in $(WINDOW_RUNS); do cat $(WINDOW)/$${run#window-}.txt; done > $(WINDOW)/summary.txt
	@cat $(WINDOW)/summary.txt

window-%: all
	@mkdir -p $(WINDOW)
	@corner=$$(echo $* | cut -d- -f1); target=$$(echo $* | cut -d- -f2-); \
	deck=capture_window_$$target; [ $$corner = tt ] || deck=capture_window_1pc_$$target; \
	/usr/bin/time -f "%U %S" -o $(WINDOW)/$*.time signoff sim $(CONFIG) capture -D capture_deck=$$deck \
	    --corner $$corner --out $(BUILD)/signoff/window_$* > $(WINDOW)/$*.sim 2>&1; \
	log=$(BUILD)/signoff/window_$*/spec/capture/$$corner/run.log; \
	{ echo "$$corner $$target: $$(awk '{printf "%.0f", $$1 + $$2}' $(WINDOW)/$*.time) s of CPU"; \
	  grep -h "^window \|^capture:\|^[a-z_]* = [0-9]*$$" $$log; } > $(WINDOW)/$*.txt; \
	grep -q "^measure_failures = 0$$" $(WINDOW)/$*.txt && grep -q "^wrong_[a-z]* = " $(WINDOW)/$*.txt \
	    || { cat $(WINDOW)/$*.txt; echo "capture window $*: a check failed or no count was printed"; exit 1; }

# Strike recovery under mismatch, outside CI: the seu deck at ss and sf, its nominal run and 10
# samples of the kit's mismatch with fixed seeds (signoff's --samples and --seed). Each corner's
# figures of every run go to build/seu_mismatch/CORNER.txt and the summary lists the nominal
# recovery beside the worst sample. A run that fails its checks fails the target.
MISMATCH         := $(BUILD)/seu_mismatch
MISMATCH_CORNERS := ss sf
MISMATCH_SEED    := 1
MISMATCH_JOBS    := 2

seu-mismatch: all
	@mkdir -p $(MISMATCH)
	@status=0; rm -f $(MISMATCH)/summary.new; \
	for corner in $(MISMATCH_CORNERS); do \
	    for samples in 0 10; do \
	        out=$(BUILD)/signoff/seu_mismatch_$${corner}_$$samples; \
	        /usr/bin/time -f "%U %S" -o $(MISMATCH)/$${corner}_$$samples.time \
	            signoff sim $(CONFIG) seu -j $(MISMATCH_JOBS) --corner $$corner --samples $$samples --seed $(MISMATCH_SEED) \
	            --out $$out > $(MISMATCH)/$${corner}_$$samples.txt 2>&1 || status=1; \
	        for log in $$(find $$out/spec/seu -name run.log | sort); do \
	            echo "$$corner $$samples $$(basename $$(dirname $$log)): $$(grep -h "^[a-z_0-9]* = [-0-9]" $$log \
	                $$(dirname $$log)/post.log 2>/dev/null | grep "recovery_ns\|upsets\|flip" | tr '\n' ' ')"; \
	        done >> $(MISMATCH)/summary.new; \
	        echo "$$corner, $$samples samples: $$(awk '{printf "%.0f", $$1 + $$2}' \
	            $(MISMATCH)/$${corner}_$$samples.time) s of CPU" >> $(MISMATCH)/summary.new; \
	    done; \
	done; \
	mv $(MISMATCH)/summary.new $(MISMATCH)/summary.txt; cat $(MISMATCH)/summary.txt; exit $$status

# Sharing margin, outside CI: the least charge on one storage node of the other group that flips the
# struck cell under 150 fC on the first group, searched on the extracted tile at every corner. A run
# with an undecided search or a failed measure fails.
SHARE        := $(BUILD)/share
SHARE_CORNERS := tt ss ff sf fs

share: $(SHARE_CORNERS:%=share-%)
	@for corner in $(SHARE_CORNERS); do \
	    echo "$$corner: $$(grep -h "^margin_fc = " $(SHARE)/$$corner.txt)," \
	        "$$(grep -h "^Total elapsed" $(BUILD)/signoff/share_margin_$$corner/spec/share_margin/$$corner/rusage.txt \
	            | awk '{print $$NF}') s of CPU"; \
	    grep -h "_margin_fc = \|_held_fc = " $(SHARE)/$$corner.txt | tr '\n' ' '; echo; \
	done

share-%: all
	@mkdir -p $(SHARE)
	signoff sim $(CONFIG) share_margin --corner $* --out $(BUILD)/signoff/share_margin_$*
	@log=$(BUILD)/signoff/share_margin_$*/spec/share_margin/$*/run.log; \
	grep "^[a-z0-9_]* = [-0-9.e+]*$$" $$log > $(SHARE)/$*.txt; \
	grep -q "^undecided = 0$$" $(SHARE)/$*.txt && grep -q "^measure_failures = 0$$" $(SHARE)/$*.txt \
	    && grep -q "^margin_fc = " $(SHARE)/$*.txt \
	    || { grep "share_margin:" $$log; echo "share_margin at $*: undecided or failed, see $$log"; exit 1; }

clean:
	rm -rf $(BUILD)

# the model's energy per lookup and array leakage against the transistor decks at tt; each figure
# is read from its run's log, and a missing one fails
MODEL_ENERGY := $(BUILD)/signoff/model_energy

model-energy: all
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_ENERGY)/model
	signoff sim $(CONFIG) energy --corner tt --out $(MODEL_ENERGY)/energy
	signoff sim $(CONFIG) leakage --corner tt --out $(MODEL_ENERGY)/leakage
	@model_pj=$$(sed -n 's/^energy_per_lookup_pj = //p' $(MODEL_ENERGY)/model/spec/model/tt/command.log); \
	model_na=$$(sed -n 's/^array_leakage_na = //p' $(MODEL_ENERGY)/model/spec/model/tt/command.log); \
	deck_pj=$$(sed -n 's/^search_pj = //p' $(MODEL_ENERGY)/energy/spec/energy/tt/run.log); \
	deck_na=$$(sed -n 's/^array_na = //p' $(MODEL_ENERGY)/leakage/spec/leakage/tt/run.log); \
	for figure in "$$model_pj" "$$model_na" "$$deck_pj" "$$deck_na"; do \
	    [ -n "$$figure" ] || { echo "model-energy: a figure is missing from the runs"; exit 1; }; \
	done; \
	awk -v mp="$$model_pj" -v dp="$$deck_pj" -v mn="$$model_na" -v dn="$$deck_na" 'BEGIN { \
	    printf "energy per lookup: model %.3f pJ, transistors %.3f pJ, error %.1f%%\n", mp, dp, (mp - dp) / dp * 100; \
	    printf "array leakage: model %.2f nA, transistors %.2f nA, error %.1f%%\n", mn, dn, (mn - dn) / dn * 100 }' \
	    | tee $(MODEL_ENERGY)/errors.txt
