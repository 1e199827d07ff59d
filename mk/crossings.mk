# =============================================================================
# crossings.mk             block benches at the corner crossings
# =============================================================================
CROSS_CONFIG  := benches/crossings.toml
CROSS_BENCHES := openloop loop cmloop switch calib step offset
CROSS_CORNERS := ss_cold_rclow,ff_hot_rclow,ff_hot_rchigh,ss_hot_rclow,ff_cold_rchigh,sf,fs
CROSS_JOBS    := 2
CROSS_OUT     := build/crossings

.PHONY: crossings

# -----------------------------------------------------------------------------
# Shortest bench of each block at every crossing
# -----------------------------------------------------------------------------
# Each bench runs at every crossing on the schematics, at most CROSS_JOBS
# runs at a time. A bench that fails goes on the record like the others, so
# the loop runs every bench before it passes the failure on. BENCH.tree
# holds the commit and the netlists that the bench ran on.

crossings: netlists cosim
	@mkdir -p $(CROSS_OUT)
	@set -o pipefail; status=0; \
	for bench in $(CROSS_BENCHES); do \
	    { git rev-parse --short HEAD; md5sum build/netlist/*.spice spice/*.spice; } > $(CROSS_OUT)/$$bench.tree; \
	    signoff sim $(CROSS_CONFIG) $$bench --corner $(CROSS_CORNERS) --schematic --samples 0 -j $(CROSS_JOBS) \
	        --out $(CROSS_OUT)/$$bench 2>&1 | tee $(CROSS_OUT)/$$bench.log || status=1; \
	done; \
	cat $(CROSS_OUT)/*.log | grep -E '^[a-z_]+ [a-z_]+: ' > $(CROSS_OUT)/figures.txt; \
	echo "figures in $(CROSS_OUT)/figures.txt"; \
	exit $$status
