core: settling of the stage without its timer, both boost states and one width
* ==========================================================================
* core_step.sp          residue trajectories of the stage without its timer
* ==========================================================================
* The sweep and the model bench set both parameters before each run.
.param width     = 11.25n
.param hsm_level = 1
.include stage_untimed.spice

* --------------------------------------------------------------------------
* input and boost, one conversion a period
* --------------------------------------------------------------------------
* Period 1 converts +FS with the boost held through phi2 (slew state),
* period 2 +FS with no boost (settle state), periods 3 and 4 -FS and +FS
* with a pulse of the set width. A width of 0 gives no pulse at all.
.param slew_level  = {hsm_level*vdd}
.param pulse_level = {hsm_level*vdd*min(width/0.2n, 1)}
.param pulse_wide  = {max(width, 0.2n)}
vinp vinp_s 0 pwl(0 0.9 60n 0.9 61n 1.3 260n 1.3 261n 0.5 360n 0.5 361n 1.3)
vinn vinn_s 0 pwl(0 0.9 60n 0.9 61n 0.5 260n 0.5 261n 1.3 360n 1.3 361n 0.5)
vboost boost_s 0 pwl(0 0 152.5n 0 152.7n {slew_level} 197.5n {slew_level} 197.7n 0
+                    352.5n 0 352.7n {pulse_level} {352.5n+pulse_wide} {pulse_level} {352.7n+pulse_wide} 0
+                    452.5n 0 452.7n {pulse_level} {452.5n+pulse_wide} {pulse_level} {452.7n+pulse_wide} 0)

.options method=gear klu
.save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vdd_s) v(vrefp_s) v(vrefn_s)
+ v(vrefpa_s) v(vrefna_s) v(vcm_s) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ i(vdd) i(vrefp) i(vrefn) i(vrefpa) i(vrefna) i(vcm) v(phi2_i)
.tran 0.2n 500n

.control
set table = stage.dat
run
echo "plan period=100e-9 first=3 last=4 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
echo "states slew=1 settle=2"
wrdata clock.dat v(phi2_i)
.endc
.include stage_record.spice
.end
