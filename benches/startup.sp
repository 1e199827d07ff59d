startup: common mode after a supply ramp
* ==========================================================================
* startup.sp            output common mode five phases after power-up
* ==========================================================================
.include ../spice/tavboost_stage.spice
.include load.spice
.include stage_bench.spice

.param rst_release = 1100n
.param hsm_level   = 1
.param ramp        = 1u

* supply and references ramp together from zero
vdd   vdd_s 0 pwl(0 0 {ramp} {vdd})
rvdd  vdd_s vdd 0.5
vrefp  vrefp_s  0 pwl(0 0 {ramp} 1.3)
rrefp  vrefp_s  vrefp     20
vrefn  vrefn_s  0 pwl(0 0 {ramp} 0.5)
rrefn  vrefn_s  vrefn     20
vrefpa vrefpa_s 0 pwl(0 0 {ramp} 1.3)
rrefpa vrefpa_s vrefp_adc 20
vrefna vrefna_s 0 pwl(0 0 {ramp} 0.5)
rrefna vrefna_s vrefn_adc 20
vcm    vcm_s    0 pwl(0 0 {ramp} 0.9)
rcm    vcm_s    vcm       20
ibias vdd_s ibias 10u

* clocks follow the supply
vphi1u phi1_u 0 pulse(0 1 0     0.2n 0.2n 49.8n 100n)
bphi1  phi1_s 0 v = v(vdd_s)*v(phi1_u)
rphi1  phi1_s phi1 50
vphi2u phi2_u 0 pulse(0 1 52.5n 0.2n 0.2n 44.8n 100n)
bphi2  phi2_s 0 v = v(vdd_s)*v(phi2_u)
rphi2  phi2_s phi2 50

* input at mid-scale
vinp vinp_s 0 0.9
vinn vinn_s 0 0.9

.tran 1n 1500n
.options method=gear klu

.control
set table = stage.dat
run
echo "plan period=100e-9 first=14 last=14 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.include stage_record.spice
.end
