core: settling of a full-scale step for one boost width, no timer
* ==========================================================================
* core_step.sp          residue trajectory of the stage without its timer
* ==========================================================================
* The sweep and the model bench set both parameters before each run.
.param width     = 11.25n
.param hsm_level = 1
.include stage_untimed.spice

.options method=gear klu
.save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vdd_s) v(vrefp_s) v(vrefn_s)
+ v(vrefpa_s) v(vrefna_s) v(vcm_s) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ i(vdd) i(vrefp) i(vrefn) i(vrefpa) i(vrefna) i(vcm) v(phi2_i)
.tran 0.2n 1000n

.control
set table = stage.dat
run
echo "plan period=100e-9 first=8 last=9 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
wrdata clock.dat v(phi2_i)
.endc
.include stage_record.spice
.end
