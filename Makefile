# =============================================================================
# Makefile                 netlists, stage run and checks
# =============================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIG     := signoff/tavboost.toml
CONFIGS    := signoff/tavboost.toml signoff/amplifier.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists stage check test signoff sweep clean

all: netlists stage

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem folder. Every
# netlist depends on every schematic, because a level holds its children.

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(SCHEMATICS) $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; exit 1; }

# -----------------------------------------------------------------------------
# Stage at typical
# -----------------------------------------------------------------------------

stage: netlists cosim
	signoff sim $(CONFIG) step --corner tt

# -----------------------------------------------------------------------------
# Boost-width sweep at typical, recorded in doc/boost_sweep.csv
# -----------------------------------------------------------------------------

sweep: netlists
	$(PYTHON) benches/boost_sweep.py

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
# signoff run ends SIGNOFF OPEN (exit 0) when every row it judges that is not
# met stands in signoff/pending.

check: netlists cosim test signoff

test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them did.
signoff: netlists cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# block fragments
-include $(wildcard mk/*.mk)

clean:
	rm -rf build
