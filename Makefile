# ----------------------------------------------------------------
# Makefile
# Build, simulate and sign off the fogtiq macro
# ----------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
export PDK_ROOT PDK

BUILD      := build
BLOCKS     := fogtiq_ldo fogtiq_th fogtiq_clk fogtiq_tiq fogtiq_saff
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
LEAF_NETS  := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CELL_NETS  := $(patsubst %,$(BUILD)/spice/%.spice,$(BLOCKS))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out signoff/%.limits.toml,$(CONFIGS))

BLOCK_BENCHES := clk th th_vin ldo_dc ldo_loop ldo_startup
CROSSINGS     := signoff/crossings/fogtiq_crossings.toml
CROSS_BENCHES := tiq_dc clk th saff saff_decision ldo_dc ldo_loop ldo_startup

.PHONY: setup blocks crossings flow all build netlists rtl sizing test unit rules signoff clean
.DELETE_ON_ERROR:

all: build
	signoff sim signoff/fogtiq.toml ramp --corner tt

DRAWN      := $(patsubst layout/%.tcl,%,$(wildcard layout/fogtiq_*.tcl))
LAYOUTS    := $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))

build: setup netlists rtl layouts

layouts: $(LAYOUTS)

# Python packages for the measurement scripts and their tests
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(LEAF_NETS) $(CELL_NETS)

rtl: $(BUILD)/rtl/fogtiq_encoder.vvp

# ---------------------------------------------------------------- leaf cells
# xschem writes the top as a .subckt but drops the symbol's parameters, so the
# defaults from the symbol's template are appended to the .subckt line.

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; rm -f $@; exit 1; }
	@if grep -q 'IS MISSING' $@; then echo "unresolved symbol in $<"; rm -f $@; exit 1; fi
	params=$$(sed -n 's/^template="name=[^ ]*\( .*\)"$$/\1/p' xschem/$*.sym); \
	  sed -i "s/^\(\.subckt $* .*\)$$/\1$$params/" $@

# ---------------------------------------------------------------- blocks
# A block is its xschem leaves (named BLOCK_*) followed by its own SPICE, or a
# leaf schematic of the block's own name.

.SECONDEXPANSION:
PERCENT := %
$(BUILD)/spice/%.spice: $$(filter $(BUILD)/xschem/$$*_$$(PERCENT).spice $(BUILD)/xschem/$$*.spice,$(LEAF_NETS)) $$(wildcard spice/%.spice)
	@mkdir -p $(@D)
	@[ -n "$^" ] || { echo "block $* has no schematic or SPICE source"; exit 1; }
	cat $^ > $@

# ---------------------------------------------------------------- encoder for co-simulation

$(BUILD)/rtl/fogtiq_encoder.vvp: rtl/fogtiq_encoder_cosim.sv rtl/fogtiq_encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------- sizing
# Rewrites the array netlist, its size table and plot; not part of CI.

sizing: $(BUILD)/xschem/fogtiq_tiq_inv.spice
	PYTHONPATH=python python3 -m fogtiq.sizing

# ---------------------------------------------------------------- block benches
# Each block's short bench at tt and ss_cold, for the figures in doc/; not part of CI.
# The array's DC bench runs on the drawn array's own configuration, and the SAFF
# bench, which carries no row here, runs with make crossings.

blocks: build
	@mkdir -p $(BUILD)/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold; do \
	  signoff sim signoff/fogtiq.toml $$bench --corner $$corner > $(BUILD)/blocks/$$bench.$$corner.log 2>&1; \
	  tail -n 2 $(BUILD)/blocks/$$bench.$$corner.log | head -n 1; done; done
	@signoff sim signoff/fogtiq_tiq.toml tiq_dc --corner tt,ss_cold > $(BUILD)/blocks/tiq_dc.log 2>&1; \
	  tail -n 2 $(BUILD)/blocks/tiq_dc.log | head -n 1

# ---------------------------------------------------------------- crossings
# Each block's short bench at the crossings of the specification's ranges, and
# the steps bench fast and hot at low supply; not part of CI. The slow and cold
# crossing is the ss_cold corner of the sign-off run.

crossings: build
	@mkdir -p $(BUILD)/crossings
	-signoff sim $(CROSSINGS) $(CROSS_BENCHES) --corner ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 4 \
	  --out $(BUILD)/crossings/blocks > $(BUILD)/crossings/blocks.log 2>&1
	-signoff sim $(CROSSINGS) steps --corner ff_hot_low \
	  --out $(BUILD)/crossings/steps > $(BUILD)/crossings/steps.log 2>&1
	@cat $(BUILD)/crossings/blocks.log $(BUILD)/crossings/steps.log

# ---------------------------------------------------------------- datasheet benches
# The mid-scale transition's VIN rejection and the quantizer's noise at the
# three corners, for the datasheet; not part of CI. Neither bench has a row.

DATASHEET_BENCHES := vin_rejection tiq_noise

.PHONY: datasheet-benches
datasheet-benches: build
	@mkdir -p $(BUILD)/datasheet
	@set -o pipefail; signoff sim signoff/fogtiq.toml $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(BUILD)/datasheet/runs 2>&1 | tee $(BUILD)/datasheet/benches.log

# ---------------------------------------------------------------- whole-circuit wake-up
# One whole-circuit run from en rising with clk running, at tt, for the
# datasheet's wake-up figure; not part of CI.

.PHONY: wake-whole
wake-whole: build
	@mkdir -p $(BUILD)/datasheet
	@set -o pipefail; signoff sim signoff/datasheet/fogtiq_wake.toml wake_whole --corner tt \
	  --out $(BUILD)/datasheet/wake 2>&1 | tee $(BUILD)/datasheet/wake.log

# ---------------------------------------------------------------- datasheet plots
# Redraws the datasheet's plots from the records of the last sign-off runs in
# build/signoff; RUN names that run at the foot of each plot. Not part of CI.

.PHONY: plots
plots:
	@[ -n "$(RUN)" ] || { echo "name the sign-off run: make plots RUN='...'"; exit 1; }
	PYTHONPATH=python python3 -m fogtiq.plots $(BUILD)/signoff doc/plots --note "$(RUN)"

# ---------------------------------------------------------------- encoder flow
# The encoder through the kit's stock OpenROAD flow, as the encoder_flow bench runs it.

flow:
	bash flow/run.sh $(abspath $(BUILD))/flow

# ---------------------------------------------------------------- checks

test: build unit rules signoff

unit:
	python3 -m pytest -q tests

# The two kit rules measured on the drawn array, for the datasheet; the kit's
# DRC in the sign-off run is the judge.
rules: $(BUILD)/layout/fogtiq_tiq.gds
	python3 layout/kit_rules.py $<

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------- layout
# Magic exits with 0 after an error in its script, so the rule also needs the
# script's closing line and a fresh GDS.

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

$(BUILD)/layout/fogtiq_tiq.gds: layout/fogtiq_tiq.tcl layout/paint.tcl spice/fogtiq_tiq.spice $(BUILD)/xschem/fogtiq_tiq_eq.spice
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/fogtiq_tiq.log 2>&1
	@grep -q '^fogtiq_tiq: pitch' $(@D)/fogtiq_tiq.log && [ -s $@ ] || \
	  { tail -n 5 $(@D)/fogtiq_tiq.log; echo "magic wrote no $@"; rm -f $@; exit 1; }
	@tail -n 1 $(@D)/fogtiq_tiq.log

# The other drawn blocks read their sizes from the block's netlist, and each
# script closes with a line that starts with its cell's name.
$(BUILD)/layout/%.gds: layout/%.tcl layout/paint.tcl $(BUILD)/spice/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@grep -q '^$*: ' $(@D)/$*.log && [ -s $@ ] || \
	  { tail -n 5 $(@D)/$*.log; echo "magic wrote no $@"; rm -f $@; exit 1; }
	@tail -n 1 $(@D)/$*.log

# Rebuilds the GDS and its plot in doc/; the plots are not part of CI.
.PHONY: layout layouts
layout: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  python3 layout/plot_layout.py $(BUILD)/layout/$$cell.gds doc/plots/$${cell}_layout.png --cell $$cell || exit 1; done
