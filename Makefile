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

BLOCK_BENCHES := tiq_dc clk th th_vin saff ldo_dc ldo_loop ldo_startup

.PHONY: setup blocks all build netlists rtl sizing schematics test unit signoff clean
.DELETE_ON_ERROR:

all: build
	signoff sim signoff/fogtiq.toml ramp --corner tt

build: setup netlists rtl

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

# ---------------------------------------------------------------- schematics
# Rewrites the generated leaf schematics and symbols; not part of CI.

schematics:
	python3 xschem/fogtiq_ldo_leaves.py
	python3 xschem/fogtiq_saff_latch.py

# ---------------------------------------------------------------- block benches
# Each block's short bench at tt and ss_cold, for the figures in doc/; not part of CI.

blocks: build
	@mkdir -p $(BUILD)/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold; do \
	  signoff sim signoff/fogtiq.toml $$bench --corner $$corner > $(BUILD)/blocks/$$bench.$$corner.log 2>&1; \
	  tail -n 2 $(BUILD)/blocks/$$bench.$$corner.log | head -n 1; done; done

# ---------------------------------------------------------------- checks

test: build unit signoff

unit:
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
