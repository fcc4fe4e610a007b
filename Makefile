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

.PHONY: all netlists test unit signoff clean
.DELETE_ON_ERROR:

all: netlists
	signoff sim signoff/fogtiq.toml ramp --corner tt

netlists: $(LEAF_NETS) $(CELL_NETS)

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

# ---------------------------------------------------------------- checks

test: netlists unit signoff

unit:
	python3 -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
