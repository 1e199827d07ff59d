# =============================================================================
# plots.mk                 datasheet plots and the runs they need
# =============================================================================
PLOT_SIGNOFF      ?= build/signoff/tavboost/spec
PLOT_DATASHEET    ?= build/runs/datasheet
PLOT_OUT          ?= doc
DATASHEET_CORNERS := ss_hot ss_cold ff_cold
DATASHEET_JOBS    := 3

.PHONY: plots tables datasheet-runs

# -----------------------------------------------------------------------------
# Plots from a sign-off run and the datasheet runs
# -----------------------------------------------------------------------------

plots: layout-plot
	$(PYTHON) doc/plots.py $(PLOT_SIGNOFF) $(PLOT_DATASHEET) --out $(PLOT_OUT)

# -----------------------------------------------------------------------------
# Tables of the datasheet from the same runs, doc/tables/*.rst
# -----------------------------------------------------------------------------
# RUN names the sign-off run in every table, for example
# make tables RUN="signoff run of commit abc1234".

tables:
	@test -n "$(RUN)" || { echo 'tables: name the sign-off run with RUN="..."'; exit 1; }
	$(PYTHON) doc/tables.py $(dir $(patsubst %/,%,$(dir $(PLOT_SIGNOFF)))) $(PLOT_DATASHEET) --run "$(RUN)"

# -----------------------------------------------------------------------------
# Speed-up at the corners that sign-off leaves out
# -----------------------------------------------------------------------------
# Every corner runs even when another fails, and the target fails afterwards.
# Each run keeps its log beside its folder, because --out empties the folder.

datasheet-runs: netlists cosim layout
	@mkdir -p $(PLOT_DATASHEET)
	@printf '%s\n' $(DATASHEET_CORNERS) | xargs -P $(DATASHEET_JOBS) -I CORNER sh -c \
	    'signoff sim $(CONFIG) speedup --corner CORNER --out $(PLOT_DATASHEET)/speedup_CORNER \
	         >$(PLOT_DATASHEET)/speedup_CORNER.log 2>&1; status=$$?; \
	     tail -n 3 $(PLOT_DATASHEET)/speedup_CORNER.log; exit $$status' || \
	    { echo "datasheet-runs: a speedup run failed, see $(PLOT_DATASHEET)/speedup_*.log"; exit 1; }
