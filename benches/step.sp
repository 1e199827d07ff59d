step: full-scale step through the whole stage
* ==========================================================================
* step.sp               residue error of a -FS then +FS conversion
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_supplies.spice
.include stage_bench.spice
.include stage_start.spice

.param rst_release = 20n
.param hsm_level   = 1

* input: mid-scale during calibration, then -FS and +FS
vinp vinp_s 0 pwl(0 0.9 760n 0.9 761n 0.5 860n 0.5 861n 1.3)
vinn vinn_s 0 pwl(0 0.9 760n 0.9 761n 1.3 860n 1.3 861n 0.5)

.tran 1n 1000n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=8 last=9 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
