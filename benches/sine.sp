sine: 32 conversions of a full-scale sine
* ==========================================================================
* sine.sp               residue error, aperture delay and power
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_supplies.spice
.include stage_bench.spice
.include stage_start.spice

.param rst_release = 20n
.param hsm_level   = 1

* input: 937.5 kHz, three cycles in 32 conversions, 0.8 V differential peak
vinp vinp_s 0 sin(0.9 0.4 937.5k 0 0 152)
vinn vinn_s 0 sin(0.9 -0.4 937.5k 0 0 152)

.tran 1n 4000n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=8 last=39 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
