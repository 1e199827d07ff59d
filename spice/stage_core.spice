* ==========================================================================
* stage_core.spice      stage without its boost timer
* ==========================================================================
* The boost-width sweep drives boost from outside through this level, so
* the pulse width can be set apart from the calibration.
.subckt stage_core vdd vss vinp vinn vrefp vrefn vrefp_adc vrefn_adc vcm ibias
+ phi1_in phi2_in hsm boost vresp vresn d1 d2 d3 d4 d5 d6
+ vbn phi1 phi1_b phi2 phi2_b

* clocks
xclk vdd vss phi1_in phi2_in phi1 phi1_b phi1d phi1d_b phi2 phi2_b clock_gen

* sub-ADC and decoder
xadc vdd vss vbn vinp vinn vrefp_adc vrefn_adc phi1 phi1_b phi2 phi2_b
+ t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b sub_adc
xdec vdd vss phi2 phi2_b t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 dac_decode

* MDAC and amplifier
* The p-side summing node goes to the inverting input, because the flip
* unit returns outp to it.
xmdac vdd vss vinp vinn vrefp vrefn sump sumn vresp vresn
+ phi1 phi1d phi1d_b phi2 phi2_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 mdac
xamp vdd vss sumn sump vresp vresn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* thermometer code to the back end
xo1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xo2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xo3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xo4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xo5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xo6 t6 vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------
* wire loads from layout/floorplan.tcl
* ------------------------------------------------------------------------
* Half-perimeter of each net's pins in the floorplan times the kit's
* capacitance per length of an isolated wire (metal3 0.0437, metal4 0.0467
* fF/um). The summing nodes and outputs run the corridor to the amplifier on
* metal4, the input and vbn on metal3 to every switch and comparator.
cwsump   sump   vss   1.69f
cwsumn   sumn   vss   1.47f
cwvresp  vresp  vss   2.38f
cwvresn  vresn  vss   2.91f
cwvinp   vinp   vss  14.15f
cwvinn   vinn   vss  14.15f
cwvb     vbn    vss  11.06f

* decoder nets, kit cells not placed in the floorplan
cwt1 t1 vss 10f
cwt2 t2 vss 10f
cwt3 t3 vss 10f
cwt4 t4 vss 10f
cwt5 t5 vss 10f
cwt6 t6 vss 10f
cwb1 t1_b vss 10f
cwb2 t2_b vss 10f
cwb3 t3_b vss 10f
cwb4 t4_b vss 10f
cwb5 t5_b vss 10f
cwb6 t6_b vss 10f
.ends stage_core
