speedup: full-scale step with boost on and off
* ==========================================================================
* speedup.sp            settling time with and without the boost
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

* boost held off at the same nominal bias
* A second stage runs beside the first, with hsm low, from the same ideal
* sources through impedances of its own. It is the stage without its
* timer, because ngspice runs one co-simulation a process and a reset does
* not restart it, and with hsm low the timer's pulse is gated off anyway.
rvdd_off   vdd_s    vdd_off   0.5
rrefp_off  vrefp_s  vrefp_off 20
rrefn_off  vrefn_s  vrefn_off 20
rrefpa_off vrefpa_s vrefpa_off 20
rrefna_off vrefna_s vrefna_off 20
rcm_off    vcm_s    vcm_off   20
ibias_off  vdd_s    ibias_off 10u
rphi1_off  phi1_s   phi1_off  50
rphi2_off  phi2_s   phi2_off  50
rinp_off   vinp_s   vinp_off  50
rinn_off   vinn_s   vinn_off  50
rhsm_off   hsm_off  0         50
xoff vdd_off 0 vinp_off vinn_off vrefp_off vrefn_off vrefpa_off vrefna_off vcm_off ibias_off
+ phi1_off phi2_off hsm_off 0 vresp_off vresn_off doff1 doff2 doff3 doff4 doff5 doff6
+ vbn_off phi1_i_off phi1_b_off phi2_i_off phi2_b_off stage_core
lcmfb_off xoff.xamp.ctrl cmfb_start_off 1G
bcmfb_off cmfb_start_off 0 v = v(xoff.xamp.vcmref) + (v(vresp_off)+v(vresn_off))/2 - v(vcm_off)
xload_off vddl 0 vresp_off vresn_off vcm_off phi1_off phi2_off phi2_b_off next_stage_load
xlinv_off phi2_off 0 0 vddl vddl phi2_b_off sky130_fd_sc_hd__inv_4
cdo1 doff1 0 10f
cdo2 doff2 0 10f
cdo3 doff3 0 10f
cdo4 doff4 0 10f
cdo5 doff5 0 10f
cdo6 doff6 0 10f
.save v(vinp_off) v(vinn_off) v(vresp_off) v(vresn_off) v(vdd_off)
+ v(doff1) v(doff2) v(doff3) v(doff4) v(doff5) v(doff6)

.tran 1n 1000n
.options method=gear klu

.control
set table = stage_on.dat
run
echo "plan period=100e-9 first=8 last=9 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice

* boost-off record
.control
let vin     = v(vinp_off)-v(vinn_off)
let vres    = v(vresp_off)-v(vresn_off)
let vcmo    = (v(vresp_off)+v(vresn_off))/2
let vref    = v(vrefp_s)-v(vrefn_s)
let vsupply = v(vdd_off)
let d1 = v(doff1)
let d2 = v(doff2)
let d3 = v(doff3)
let d4 = v(doff4)
let d5 = v(doff5)
let d6 = v(doff6)
wrdata stage_off.dat vin vres vcmo vref vsupply d1 d2 d3 d4 d5 d6
.endc

