* ==========================================================================
* stage_untimed.spice   stage without its timer, boost from the deck
* ==========================================================================
* The deck gives the input sources vinp_s and vinn_s, the boost source
* boost_s, and hsm_level (1 boost on, 0 off).
.include ../spice/stage_core.spice
.include ../spice/mdac.spice
.include ../spice/amplifier.spice
.include ../spice/dac_decode.spice
.include ../spice/clock_gen.spice
.include ../spice/sub_adc.spice
.include load.spice
.include stage_supplies.spice

* --------------------------------------------------------------------------
* input driver, 50 ohm per side
* --------------------------------------------------------------------------
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* --------------------------------------------------------------------------
* boost from the deck's boost_s through a kit inverter pair
* --------------------------------------------------------------------------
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

* common-mode loop started at its settled charge, as in stage_start.spice
lcmfb xdut.xamp.ctrl cmfb_start 1G
bcmfb cmfb_start 0 v = v(xdut.xamp.vcmref) + (v(vresp)+v(vresn))/2 - v(vcm)

bvddl vddl 0 v=v(vdd_s)
xload vddl 0 vresp vresn vcm phi1 phi2 phi2_b_load next_stage_load
xlinv phi2 0 0 vddl vddl phi2_b_load sky130_fd_sc_hd__inv_4
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f
