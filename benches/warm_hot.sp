warm_hot: boost timer calibrated cold, run at the hot end
* ==========================================================================
* warm_hot.sp           tracking at 85 C from the cold code
* ==========================================================================
* The timer netlist is spice/boost_timer.spice with its logic taken from
* boost_cal_warm.vvp, which starts boost_cal in tracking at the code that
* the cold run ended on. The parameter code carries that code to the record.
.include ../build/cosim/boost_timer_warm.spice

* target fraction of phi2, k/N of the chain; the node carries it to the data file
.param f = 0.25
vfraction fraction 0 {f}
vcode     code     0 {code}

* --------------------------------------------------------------------------
* sources
* --------------------------------------------------------------------------
vdd   vdd_src 0 {vdd}
rvdd  vdd_src vdd 0.5

* amplifier bias diode on its own supply
vbias  bias_src 0 {vdd}
ibias  bias_src vbn 10u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks: 100 ns, phi1 50 ns, phi2 45 ns, 2.5 ns gaps, 0.2 ns edges, 50 ohm
vphi1   phi1_src   0 pulse(0 {vdd} 0     0.2n 0.2n 49.8n 100n)
vphi1b  phi1_b_src 0 pulse({vdd} 0 0     0.2n 0.2n 49.8n 100n)
vphi2   phi2_src   0 pulse(0 {vdd} 52.5n 0.2n 0.2n 44.8n 100n)
vphi2b  phi2_b_src 0 pulse({vdd} 0 52.5n 0.2n 0.2n 44.8n 100n)
rphi1   phi1_src   phi1   50
rphi1b  phi1_b_src phi1_b 50
rphi2   phi2_src   phi2   50
rphi2b  phi2_b_src phi2_b 50

* the calibrated part is never reset again, boost enabled
vrst  rst_src 0 {vdd}
rrst  rst_src rst_n 50
vhsm  hsm_src 0 {vdd}
rhsm  hsm_src hsm 50

* --------------------------------------------------------------------------
* timer and its loads
* --------------------------------------------------------------------------
xdut vdd 0 vbn phi1 phi1_b phi2 phi2_b rst_n hsm boost cal_done cal_out_of_range boost_timer

cboost boost 0 50f
xdone  cal_done         0 0 vdd vdd done_seen  sky130_fd_sc_hd__inv_1
xrange cal_out_of_range 0 0 vdd vdd range_seen sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* record
* --------------------------------------------------------------------------
* 200 periods leave room for ten tracking steps of 16 clocks and the final
* code held over the last 32.
.control
save v(phi1) v(phi2) v(rst_n) v(boost) v(cal_done) v(cal_out_of_range) v(fraction)
+ v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0) v(code)
let periods = 200
let stop = periods * 100n
tran 20p $&stop 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata warm_hot.txt v(phi1) v(phi2) v(rst_n) v(boost) v(cal_done) v(cal_out_of_range) v(fraction)
+ v(xdut.ta4) v(xdut.ta3) v(xdut.ta2) v(xdut.ta1) v(xdut.ta0)
+ v(xdut.tb4) v(xdut.tb3) v(xdut.tb2) v(xdut.tb1) v(xdut.tb0) v(code)
.endc
.end
