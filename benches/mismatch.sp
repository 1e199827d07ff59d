mismatch: -FS then +FS through the stage without its timer, one mismatch sample
* ==========================================================================
* mismatch.sp           residue offset and offset-free residue error
* ==========================================================================
* boost width of the target fraction, 0.25 of the 45 ns amplify phase
.param width     = 11.25n
.param hsm_level = 1
.include stage_untimed.spice

* --------------------------------------------------------------------------
* input and boost
* --------------------------------------------------------------------------
vinp   vinp_s  0 pwl(0 0.9 60n 0.9 61n 0.5 160n 0.5 161n 1.3)
vinn   vinn_s  0 pwl(0 0.9 60n 0.9 61n 1.3 160n 1.3 161n 0.5)
vboost boost_s 0 pulse(0 {hsm_level*vdd} 52.5n 0.2n 0.2n {width-0.2n} 100n)

.options method=gear klu

* --------------------------------------------------------------------------
* record
* --------------------------------------------------------------------------
* The table keeps the columns that residue.py reads, over the two judged
* periods only.
.control
save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vrefp_s) v(vrefn_s)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
tran 1n 300n 100n
let vin     = v(vinp)-v(vinn)
let vres    = v(vresp)-v(vresn)
let vcmo    = (v(vresp)+v(vresn))/2
let vref    = v(vrefp_s)-v(vrefn_s)
let vsupply = v(vdd)
let d1 = v(dout1)
let d2 = v(dout2)
let d3 = v(dout3)
let d4 = v(dout4)
let d5 = v(dout5)
let d6 = v(dout6)
set wr_vecnames
set wr_singlescale
wrdata stage.dat vin vres vcmo vref vsupply d1 d2 d3 d4 d5 d6
echo "plan period=100e-9 first=1 last=2 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.end
