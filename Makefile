# =============================================================================
# Makefile                 netlists, stage run and checks
# =============================================================================
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIG     := signoff/tavboost.toml
CONFIGS    := signoff/tavboost.toml signoff/amplifier.toml signoff/mdac.toml signoff/sub_adc.toml signoff/timer.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists stage check test signoff sweep linearity clean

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
	rm -rf build/runs/sweep
	signoff sim $(CONFIG) sweep --corner tt --out build/runs/sweep
	cp build/runs/sweep/spec/sweep/tt/boost_sweep.csv doc/boost_sweep.csv

# -----------------------------------------------------------------------------
# Converter linearity over 100 mismatch seeds at ss_hot, doc/linearity.csv
# -----------------------------------------------------------------------------
# The model bench at ss_hot gives every parameter; the seeds then draw the
# capacitors, comparator offsets and residue offset of 100 dies in the model.

linearity: netlists cosim
	rm -rf build/runs/linearity
	signoff sim $(CONFIG) model --corner ss_hot --out build/runs/linearity
	$(PYTHON) model/linearity.py build/runs/linearity/spec/model/ss_hot/parameters.json --seeds 100 \
	    --out doc/linearity.csv | tee build/runs/linearity/linearity.log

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
