* ==========================================================================
* stage_bench.spice     input, controls, stage and load
* ==========================================================================
* Every source reaches the stage through the impedance it would see on
* the chip. The deck gives the supplies, the input sources vinp_s and
* vinn_s, and the parameters hsm_level and rst_release.

* input driver, 50 ohm per side
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* controls
vrst  rst_s 0 pwl(0 0 {rst_release} 0 {rst_release+0.2n} {vdd})
rrst  rst_s rst_n 50
vhsm  hsm_s 0 {hsm_level*vdd}
rhsm  hsm_s hsm 50

* stage
xdut vdd 0 vinp vinn vrefp vrefn vrefp_adc vrefn_adc vcm ibias
+ phi1 phi2 rst_n hsm vresp vresn dout1 dout2 dout3 dout4 dout5 dout6 cal_done cal_out_of_range
+ tavboost_stage

* next stage and back end, on a supply of their own so stage power is apart
bvddl vddl 0 v=v(vdd_s)
xload vddl 0 vresp vresn vcm phi1 phi2 phi2_b_load next_stage_load
xlinv phi2 0 0 vddl vddl phi2_b_load sky130_fd_sc_hd__inv_4
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f
cd4 dout4 0 10f
cd5 dout5 0 10f
cd6 dout6 0 10f
ccal cal_done 0 10f
crange cal_out_of_range 0 10f

* recorded nets
.save v(vinp) v(vinn) v(vresp) v(vresn) v(vdd) v(vdd_s) v(vrefp_s) v(vrefn_s)
+ v(vrefpa_s) v(vrefna_s) v(vcm_s) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ i(vdd) i(vrefp) i(vrefn) i(vrefpa) i(vrefna) i(vcm)
