speedup: full-scale step with boost on and off
* ==========================================================================
* speedup.sp            settling time with and without the boost
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_supplies.spice
.include stage_bench.spice

.param rst_release = 20n
.param hsm_level   = 1

* input: mid-scale during calibration, then -FS and +FS
vinp vinp_s 0 pwl(0 0.9 1160n 0.9 1161n 0.5 1260n 0.5 1261n 1.3)
vinn vinn_s 0 pwl(0 0.9 1160n 0.9 1161n 1.3 1260n 1.3 1261n 0.5)

.tran 1n 1400n
.options method=gear klu

.control
set table = stage_on.dat
run
echo "plan period=100e-9 first=12 last=13 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice

* boost held off at the same nominal bias
.control
alterparam hsm_level = 0
reset
set table = stage_off.dat
run
.endc
.include stage_record.spice
.end
