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
# RUN, DATASHEET_RUN and LINEARITY_RUN name the runs under the tables, for
# example make tables RUN="the sign-off run of commit abc1234" and so on.

tables:
	@test -n "$(RUN)" -a -n "$(DATASHEET_RUN)" -a -n "$(LINEARITY_RUN)" || \
	    { echo 'tables: name the runs with RUN, DATASHEET_RUN and LINEARITY_RUN'; exit 1; }
	$(PYTHON) doc/tables.py $(dir $(patsubst %/,%,$(dir $(PLOT_SIGNOFF)))) $(PLOT_DATASHEET) \
	    --run "$(RUN)" --datasheet-run "$(DATASHEET_RUN)" --linearity-run "$(LINEARITY_RUN)"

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
