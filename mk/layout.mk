# =============================================================================
# layout.mk                drawn leaves and the stage floorplan in Magic
# =============================================================================
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_TCL     := $(filter-out layout/floorplan.tcl,$(wildcard layout/*.tcl))
LEAF_GDS     := $(patsubst layout/%.tcl,build/layout/%.gds,$(LEAF_TCL))

.PHONY: layout

layout: $(LEAF_GDS) build/layout/floorplan.gds

signoff stage: layout

# Each script draws its own cell in the current folder and writes CELL.gds.
# Magic exits 0 when its script fails, so the old GDS goes first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(abspath $<) >$*.log 2>&1 </dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; cat $(@D)/$*.log; exit 1; }

# The floorplan places every drawn leaf and prints the wire estimates of the
# nets between them into its log.
build/layout/floorplan.gds: $(LEAF_GDS)

# pictures of the drawn leaves and the floorplan (KLayout's Python)
PYTHON_EXE ?= python3

.PHONY: layout-plot

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
