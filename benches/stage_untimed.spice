* ==========================================================================
* stage_untimed.spice   stage without its timer, -FS then +FS
* ==========================================================================
* The deck sets width (boost pulse) and hsm_level (1 boost on, 0 off)
* before this include. With hsm_level 0 the boost net stays low.
.include ../spice/stage_core.spice
.include ../spice/mdac.spice
.include ../spice/amplifier.spice
.include ../spice/dac_decode.spice
.include ../spice/clock_gen.spice
.include ../spice/sub_adc.spice
.include load.spice
.include stage_supplies.spice

* --------------------------------------------------------------------------
* input, -FS then +FS once the common-mode loop has settled
* --------------------------------------------------------------------------
vinp vinp_s 0 pwl(0 0.9 760n 0.9 761n 0.5 860n 0.5 861n 1.3)
vinn vinn_s 0 pwl(0 0.9 760n 0.9 761n 1.3 860n 1.3 861n 0.5)
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* --------------------------------------------------------------------------
* boost from the rise of phi2 through a kit inverter pair
* --------------------------------------------------------------------------
vboost boost_s 0 pulse(0 {hsm_level*vdd} 52.5n 0.2n 0.2n {max(width-0.2n, 1p)} 100n)
xbo1   boost_s 0 0 vdd vdd boost_b sky130_fd_sc_hd__inv_2
xbo2   boost_b 0 0 vdd vdd boost   sky130_fd_sc_hd__inv_2
vhsm   hsm_s 0 {hsm_level*vdd}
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
