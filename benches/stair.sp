stair: one conversion in every decision region
* ==========================================================================
* stair.sp              residue error and decisions over the input range
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_supplies.spice
.include stage_bench.spice
.include stage_start.spice

.param rst_release = 20n
.param hsm_level   = 1

* input: mid-scale during calibration, then one level in every region
* Each level stands 80 mV or more from the nearest threshold, outside the
* 40 mV offset band. The full-scale ends are the step bench's.
vinp vinp_s 0 pwl(0 0.9 760n 0.9000 761n 0.5500 860n 0.5500 861n 0.7100 960n 0.7100 961n 0.7900 1060n 0.7900 1061n 0.9100 1160n 0.9100 1161n 0.9900 1260n 0.9900 1261n 1.1100 1360n 1.1100 1361n 1.2500)
vinn vinn_s 0 pwl(0 0.9 760n 0.9000 761n 1.2500 860n 1.2500 861n 1.0900 960n 1.0900 961n 1.0100 1060n 1.0100 1061n 0.8900 1160n 0.8900 1161n 0.8100 1260n 0.8100 1261n 0.6900 1360n 0.6900 1361n 0.5500)

.tran 1n 1500n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=8 last=14 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
