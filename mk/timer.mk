# =============================================================================
# timer.mk                 boost_cal co-simulation, benches and flow
# =============================================================================
IVERILOG   := iverilog -g2012 -Wall
TIMER_RTL  := rtl/boost_cal.sv
TIMER_TBS  := boost_cal_tb boost_cal_reset_tb

.PHONY: timer cosim rtl rtl-check flow

all: timer

timer: build/netlist/delay_cell.spice build/netlist/phase_detector.spice cosim

# -----------------------------------------------------------------------------
# Co-simulation
# -----------------------------------------------------------------------------
# spice/boost_timer.spice loads this file through d_cosim.

cosim: build/cosim/boost_cal.vvp

build/cosim/boost_cal.vvp: $(TIMER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $<

# -----------------------------------------------------------------------------
# Icarus benches
# -----------------------------------------------------------------------------

rtl: $(patsubst %,build/rtl/%.vvp,$(TIMER_TBS))

build/rtl/%.vvp: tb/%.sv $(TIMER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $^

rtl-check: rtl
	@set -o pipefail; for bench in $(TIMER_TBS); do vvp -n build/rtl/$$bench.vvp | tee build/rtl/$$bench.log || exit 1; done

# -----------------------------------------------------------------------------
# Stock OpenROAD flow
# -----------------------------------------------------------------------------

flow:
	bash flow/run.sh
