mismatch: -FS then +FS through the stage without its timer, one mismatch sample
* ==========================================================================
* mismatch.sp           residue offset and offset-free residue error
* ==========================================================================
.include ../spice/stage_core.spice
.include ../spice/mdac.spice
.include ../spice/amplifier.spice
.include ../spice/dac_decode.spice
.include ../spice/clock_gen.spice
.include ../spice/sub_adc.spice
.include load.spice
.include stage_supplies.spice

* boost width of the target fraction, 0.25 of the 45 ns amplify phase
.param width = 11.25n

* --------------------------------------------------------------------------
* input, -FS then +FS once the common-mode loop has settled
* --------------------------------------------------------------------------
vinp vinp_s 0 pwl(0 0.9 760n 0.9 761n 0.5 860n 0.5 861n 1.3)
vinn vinn_s 0 pwl(0 0.9 760n 0.9 761n 1.3 860n 1.3 861n 0.5)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* --------------------------------------------------------------------------
* boost from the rise of phi2 through a kit inverter pair, hsm high
* --------------------------------------------------------------------------
vboost boost_s 0 pulse(0 {vdd} 52.5n 0.2n 0.2n {width-0.2n} 100n)
xbo1   boost_s 0 0 vdd vdd boost_b sky130_fd_sc_hd__inv_2
xbo2   boost_b 0 0 vdd vdd boost   sky130_fd_sc_hd__inv_2
vhsm   hsm_s 0 {vdd}
rhsm   hsm_s hsm 50

* --------------------------------------------------------------------------
* stage, next stage and back end
* --------------------------------------------------------------------------
xdut vdd 0 vinp vinn vrefp vrefn vrefp_adc vrefn_adc vcm ibias
+ phi1 phi2 hsm boost vresp vresn dout1 dout2 dout3 dout4 dout5 dout6
+ vbn phi1_i phi1_b phi2_i phi2_b stage_core

bvddl vddl 0 v=v(vdd_s)
xload vddl 0 vresp vresn vcm phi1 phi2 phi2_b_load next_stage_load
xlinv phi2 0 0 vddl vddl phi2_b_load sky130_fd_sc_hd__inv_4
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f

.options method=gear klu

* --------------------------------------------------------------------------
* record
* --------------------------------------------------------------------------
* The table keeps the columns that residue.py reads, over the two judged
* periods only.
.control
save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vrefp_s) v(vrefn_s)
+ v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
tran 1n 1000n 800n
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
echo "plan period=100e-9 first=8 last=9 sample=50.1e-9 end=97.5e-9 rise=52.6e-9"
.endc
.end
