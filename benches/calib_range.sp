calib_range: calibration with the starve bias four times its nominal
* ==========================================================================
* calib_range.sp        range flag of a timer beyond its trim range
* ==========================================================================
.include ../spice/boost_timer.spice

* target fraction of phi2, as in the calib bench
.param f = 0.25
vfraction fraction 0 {f}

* --------------------------------------------------------------------------
* sources
* --------------------------------------------------------------------------
vdd   vdd_src 0 {vdd}
rvdd  vdd_src vdd 0.5

* The bias diode takes 40 uA instead of 10 uA, as from a master bias set four
* times too high. Every cell then runs about four times faster, so even code
* 31, 1.6 times the typical delay, ends the replica well before phi2 falls.
vbias  bias_src 0 {vdd}
ibias  bias_src vbn 40u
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

* reset released in phi1 of the second period, boost enabled
vrst  rst_src 0 pwl(0 0 120n 0 120.2n {vdd})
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
* The record runs past the first tracking decision, 16 clocks after cal_done.
.control
save v(phi1) v(phi2) v(rst_n) v(boost) v(cal_done) v(cal_out_of_range) v(fraction)
tran 20p 2.65u 0 1n
set wr_singlescale
set wr_vecnames
wrdata calib.txt v(phi1) v(phi2) v(rst_n) v(boost) v(cal_done) v(cal_out_of_range) v(fraction)
.endc
.end
