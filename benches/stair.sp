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

* input: mid-scale during calibration, then both ends and every region
* Each level stands 80 mV or more from the nearest threshold, outside the
* 40 mV offset band.
vinp vinp_s 0 pwl(0 0.9 760n 0.9000 761n 0.5000 860n 0.5000 861n 0.5500 960n 0.5500 961n 0.7100 1060n 0.7100 1061n 0.7900 1160n 0.7900 1161n 0.9100 1260n 0.9100 1261n 0.9900 1360n 0.9900 1361n 1.1100 1460n 1.1100 1461n 1.2500 1560n 1.2500 1561n 1.3000)
vinn vinn_s 0 pwl(0 0.9 760n 0.9000 761n 1.3000 860n 1.3000 861n 1.2500 960n 1.2500 961n 1.0900 1060n 1.0900 1061n 1.0100 1160n 1.0100 1161n 0.8900 1260n 0.8900 1261n 0.8100 1360n 0.8100 1361n 0.6900 1460n 0.6900 1461n 0.5500 1560n 0.5500 1561n 0.5000)

.tran 1n 1700n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=8 last=16 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
