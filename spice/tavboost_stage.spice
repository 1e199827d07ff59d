* ==========================================================================
* tavboost_stage.spice  first pipeline stage, top level
* ==========================================================================
.include stage_core.spice
.include mdac.spice
.include amplifier.spice
.include dac_decode.spice
.include clock_gen.spice
.include sub_adc.spice
.include boost_timer.spice

.subckt tavboost_stage vdd vss vinp vinn vrefp vrefn vrefp_adc vrefn_adc vcm ibias
+ phi1 phi2 rst_n hsm vresp vresn d1 d2 d3 d4 d5 d6 cal_done cal_out_of_range

xcore vdd vss vinp vinn vrefp vrefn vrefp_adc vrefn_adc vcm ibias
+ phi1 phi2 hsm boost vresp vresn d1 d2 d3 d4 d5 d6
+ vbn phi1_i phi1_b phi2_i phi2_b stage_core
xtim vdd vss vbn phi1_i phi1_b phi2_i phi2_b rst_n hsm boost cal_done cal_out_of_range boost_timer

* block nets
cwbo boost vss 10f
.ends tavboost_stage
