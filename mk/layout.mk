# =============================================================================
# layout.mk                drawn amplifier leaves in Magic
# =============================================================================
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_TCL   := $(wildcard layout/*.tcl)

.PHONY: layout

layout: $(patsubst layout/%.tcl,build/layout/%.gds,$(LAYOUT_TCL))

signoff stage: layout

# Each script draws its own cell in the current folder and writes CELL.gds.
# Magic exits 0 when its script fails, so the old GDS goes first.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && $(MAGIC) $(abspath $<) >$*.log 2>&1 </dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; cat $(@D)/$*.log; exit 1; }

# picture of the three leaves, doc/amplifier_layout.png (KLayout's Python)
PYTHON_EXE ?= python3

.PHONY: layout-plot

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
