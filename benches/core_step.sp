core: settling of a full-scale step for one boost width, no timer
* ==========================================================================
* core_step.sp          residue trajectory of the stage without its timer
* ==========================================================================
* The sweep and the model bench set both parameters before each run.
.param width     = 11.25n
.param hsm_level = 1
.include stage_untimed.spice

* --------------------------------------------------------------------------
* input and boost
* --------------------------------------------------------------------------
* -FS in period 1, +FS in period 2. A width of 0 gives no pulse at all.
.param pulse_level = {hsm_level*vdd*min(width/0.2n, 1)}
.param pulse_wide  = {max(width, 0.2n)}
vinp   vinp_s  0 pwl(0 0.9 60n 0.9 61n 0.5 160n 0.5 161n 1.3)
vinn   vinn_s  0 pwl(0 0.9 60n 0.9 61n 1.3 160n 1.3 161n 0.5)
vboost boost_s 0 pulse(0 {pulse_level} 52.5n 0.2n 0.2n {pulse_wide-0.2n} 100n)

.options method=gear klu
.save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vdd_s) v(vrefp_s) v(vrefn_s)
+ v(vrefpa_s) v(vrefna_s) v(vcm_s) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ i(vdd) i(vrefp) i(vrefn) i(vrefpa) i(vrefna) i(vcm) v(phi2_i)
.tran 0.2n 300n

.control
set table = stage.dat
run
echo "plan period=100e-9 first=1 last=2 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
wrdata clock.dat v(phi2_i)
.endc
.include stage_record.spice
.end
