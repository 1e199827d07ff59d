#!/usr/bin/env bash
# =============================================================================
# run.sh                   stock OpenROAD flow of boost_cal and its figures
# =============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
logs=$work/logs/sky130hd/boost_cal/base

# every run starts clean, so the figures never come from an older netlist
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs where TMPDIR is long. Two threads are enough for a few
# hundred cells; more only spin.
export TMPDIR=/tmp
make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    >"$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }

# slack at both corners, then the router's own count
openroad -no_init -no_splash -exit flow/report.tcl 2>&1 | tee "$work/report.log" | grep -E '^[a-z_]+ = '
python3 -c 'import json, sys; print("route_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json"
