* ==========================================================================
* boost_timer.spice     self-calibrating boost pulse timer
* ==========================================================================
.subckt boost_timer vdd vss vbn phi1 phi1_b phi2 phi2_b rst_n hsm boost cal_done cal_out_of_range

* --------------------------------------------------------------------------
* starve bias
* --------------------------------------------------------------------------
* The starve sources switch between triode and saturation as each cell runs,
* and their gate charge moves vbp. The MOS decoupling holds that step to a few
* millivolts, so a cell near the start of the chain runs as fast as one near
* its end.
xmirror vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 10 uA from vbn
xdiode  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ starve cells W=15 carry 19 uA
xdecap  vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ about 5 pF, inverted at 1.2 V
cwvbp   vbp vss 6.64f                                                                       $ floorplan, nine cells

* --------------------------------------------------------------------------
* chain, N = 8 cells, tap k = 2 ends the boost pulse
* --------------------------------------------------------------------------
* Cells up to N/2 run on trim, the rest on trim_probe, and k must stay at or
* below N/2. A dummy cell after the last loads tap N like every other tap.
* For another N, add or remove cells in both halves and move the phase check
* to arrive<N>; for another k, take arrive<k> into xboost. phi1_b is not used.
xstart  phi2 vss vss vdd vdd start sky130_fd_sc_hd__inv_1
xcell1  vdd vss vbp start tap1 ta4 ta3 ta2 ta1 ta0 delay_cell
xcell2  vdd vss vbp tap1  tap2 ta4 ta3 ta2 ta1 ta0 delay_cell
xcell3  vdd vss vbp tap2  tap3 ta4 ta3 ta2 ta1 ta0 delay_cell
xcell4  vdd vss vbp tap3  tap4 ta4 ta3 ta2 ta1 ta0 delay_cell
xcell5  vdd vss vbp tap4  tap5 tb4 tb3 tb2 tb1 tb0 delay_cell
xcell6  vdd vss vbp tap5  tap6 tb4 tb3 tb2 tb1 tb0 delay_cell
xcell7  vdd vss vbp tap6  tap7 tb4 tb3 tb2 tb1 tb0 delay_cell
xcell8  vdd vss vbp tap7  tap8 tb4 tb3 tb2 tb1 tb0 delay_cell
xcell9  vdd vss vbp tap8  tail tb4 tb3 tb2 tb1 tb0 delay_cell

* tap buffers, one per tap
xtap1   tap1 vss vss vdd vdd arrive1 sky130_fd_sc_hd__inv_1
xtap2   tap2 vss vss vdd vdd arrive2 sky130_fd_sc_hd__inv_1
xtap3   tap3 vss vss vdd vdd arrive3 sky130_fd_sc_hd__inv_1
xtap4   tap4 vss vss vdd vdd arrive4 sky130_fd_sc_hd__inv_1
xtap5   tap5 vss vss vdd vdd arrive5 sky130_fd_sc_hd__inv_1
xtap6   tap6 vss vss vdd vdd arrive6 sky130_fd_sc_hd__inv_1
xtap7   tap7 vss vss vdd vdd arrive7 sky130_fd_sc_hd__inv_1
xtap8   tap8 vss vss vdd vdd arrive8 sky130_fd_sc_hd__inv_1
xtap9   tail vss vss vdd vdd arrive9 sky130_fd_sc_hd__inv_1

* chain wire loads, from layout/floorplan.tcl (metal3, 0.0437 fF/um); the
* chain turns twice in its three rows, so the taps at the turns run shorter
cwstart start vss 2f
cwtap1  tap1  vss 2.13f
cwtap2  tap2  vss 2.13f
cwtap3  tap3  vss 1.19f
cwtap4  tap4  vss 2.29f
cwtap5  tap5  vss 2.29f
cwtap6  tap6  vss 1.19f
cwtap7  tap7  vss 2.13f
cwtap8  tap8  vss 2.13f
cwtail  tail  vss 2f

* --------------------------------------------------------------------------
* boost pulse and phase check
* --------------------------------------------------------------------------
* boost is high from phi2 rising until the edge reaches tap k
xboost  arrive2 phi2 hsm vss vss vdd vdd boost sky130_fd_sc_hd__and3b_2
xcheck  vdd vss arrive8 phi2 phi2_b early phase_detector
cwboost boost vss 10f
cwearly early vss 10f

* --------------------------------------------------------------------------
* calibration logic
* --------------------------------------------------------------------------
* boost_cal runs in Icarus. Its bridges stand for the synthesised cells, so
* their delays are set near a gate delay instead of the 1 ns default, and
* every output reaches the analog side through kit inverters.
alogic_in  [phi1 rst_n early] [clk_d rst_d early_d] timer_sense
alogic     [clk_d rst_d early_d] [a4_d a3_d a2_d a1_d a0_d b4_d b3_d b2_d b1_d b0_d done_d range_d] timer_logic
alogic_out [a4_d a3_d a2_d a1_d a0_d b4_d b3_d b2_d b1_d b0_d done_d range_d]
+ [a4_l a3_l a2_l a1_l a0_l b4_l b3_l b2_l b1_l b0_l done_l range_l] timer_drive
.model timer_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model timer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/boost_cal.vvp"] delay=50p
.model timer_drive dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* trim drivers
xa4_1 a4_l vss vss vdd vdd a4_n sky130_fd_sc_hd__inv_1
xa4_2 a4_n vss vss vdd vdd ta4  sky130_fd_sc_hd__inv_2
xa3_1 a3_l vss vss vdd vdd a3_n sky130_fd_sc_hd__inv_1
xa3_2 a3_n vss vss vdd vdd ta3  sky130_fd_sc_hd__inv_2
xa2_1 a2_l vss vss vdd vdd a2_n sky130_fd_sc_hd__inv_1
xa2_2 a2_n vss vss vdd vdd ta2  sky130_fd_sc_hd__inv_2
xa1_1 a1_l vss vss vdd vdd a1_n sky130_fd_sc_hd__inv_1
xa1_2 a1_n vss vss vdd vdd ta1  sky130_fd_sc_hd__inv_2
xa0_1 a0_l vss vss vdd vdd a0_n sky130_fd_sc_hd__inv_1
xa0_2 a0_n vss vss vdd vdd ta0  sky130_fd_sc_hd__inv_2
xb4_1 b4_l vss vss vdd vdd b4_n sky130_fd_sc_hd__inv_1
xb4_2 b4_n vss vss vdd vdd tb4  sky130_fd_sc_hd__inv_2
xb3_1 b3_l vss vss vdd vdd b3_n sky130_fd_sc_hd__inv_1
xb3_2 b3_n vss vss vdd vdd tb3  sky130_fd_sc_hd__inv_2
xb2_1 b2_l vss vss vdd vdd b2_n sky130_fd_sc_hd__inv_1
xb2_2 b2_n vss vss vdd vdd tb2  sky130_fd_sc_hd__inv_2
xb1_1 b1_l vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xb1_2 b1_n vss vss vdd vdd tb1  sky130_fd_sc_hd__inv_2
xb0_1 b0_l vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
xb0_2 b0_n vss vss vdd vdd tb0  sky130_fd_sc_hd__inv_2
xdone_1 done_l vss vss vdd vdd done_n   sky130_fd_sc_hd__inv_1
xdone_2 done_n vss vss vdd vdd cal_done sky130_fd_sc_hd__inv_2
xrange_1 range_l vss vss vdd vdd range_n sky130_fd_sc_hd__inv_1
xrange_2 range_n vss vss vdd vdd cal_out_of_range sky130_fd_sc_hd__inv_2

* trim lines run the length of the chain (floorplan)
cwta4 ta4 vss 5.51f
cwta3 ta3 vss 5.51f
cwta2 ta2 vss 5.51f
cwta1 ta1 vss 5.51f
cwta0 ta0 vss 5.51f
cwtb4 tb4 vss 5.51f
cwtb3 tb3 vss 5.51f
cwtb2 tb2 vss 5.51f
cwtb1 tb1 vss 5.51f
cwtb0 tb0 vss 5.51f
cwdone  cal_done vss 10f
cwrange cal_out_of_range vss 10f
.ends
