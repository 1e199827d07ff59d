# =============================================================================
# Makefile                 netlists, stage run and checks
# =============================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIG     := signoff/tavboost.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists stage check test signoff clean

all: netlists stage

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder.

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; exit 1; }

# block fragments
-include $(wildcard mk/*.mk)

clean:
	rm -rf build
