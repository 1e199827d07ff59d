stair: one conversion in every decision region
* ==========================================================================
* stair.sp              residue error and decisions over the input range
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_supplies.spice
.include stage_bench.spice

.param rst_release = 20n
.param hsm_level   = 1

* input: mid-scale during calibration, then both ends and every region
* Each level stands 80 mV or more from the nearest threshold, outside the
* 40 mV offset band.
vinp vinp_s 0 pwl(0 0.9 1160n 0.9000 1161n 0.5000 1260n 0.5000 1261n 0.5500 1360n 0.5500 1361n 0.7100 1460n 0.7100 1461n 0.7900 1560n 0.7900 1561n 0.9100 1660n 0.9100 1661n 0.9900 1760n 0.9900 1761n 1.1100 1860n 1.1100 1861n 1.2500 1960n 1.2500 1961n 1.3000)
vinn vinn_s 0 pwl(0 0.9 1160n 0.9000 1161n 1.3000 1260n 1.3000 1261n 1.2500 1360n 1.2500 1361n 1.0900 1460n 1.0900 1461n 1.0100 1560n 1.0100 1561n 0.8900 1660n 0.8900 1661n 0.8100 1760n 0.8100 1761n 0.6900 1860n 0.6900 1861n 0.5500 1960n 0.5500 1961n 0.5000)

.tran 1n 2100n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=12 last=20 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
