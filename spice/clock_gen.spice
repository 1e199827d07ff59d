* ==========================================================================
* clock_gen.spice       phase buffers and delayed bottom-plate phase
* ==========================================================================
* phi1d falls about a nanosecond after phi1, so the top plates open first
* and the sampled charge does not depend on the input switches.
.subckt clock_gen vdd vss phi1_in phi2_in phi1 phi1_b phi1d phi1d_b phi2 phi2_b

* phi1 and its complement
xa1  phi1_in vss vss vdd vdd a1   sky130_fd_sc_hd__inv_2
xa2  a1      vss vss vdd vdd phi1 sky130_fd_sc_hd__clkinv_8
xa3  a1      vss vss vdd vdd a3   sky130_fd_sc_hd__inv_2
xa4  a3      vss vss vdd vdd phi1_b sky130_fd_sc_hd__clkinv_8

* delayed phi1 for the bottom plates
xd1  a3      vss vss vdd vdd d1   sky130_fd_sc_hd__dlygate4sd3_1
xd2  d1      vss vss vdd vdd d2   sky130_fd_sc_hd__inv_2
xd3  d2      vss vss vdd vdd phi1d sky130_fd_sc_hd__clkinv_8
xd4  d1      vss vss vdd vdd phi1d_b sky130_fd_sc_hd__clkinv_8

* phi2 and its complement
xb1  phi2_in vss vss vdd vdd b1   sky130_fd_sc_hd__inv_2
xb2  b1      vss vss vdd vdd phi2 sky130_fd_sc_hd__clkinv_8
xb3  b1      vss vss vdd vdd b3   sky130_fd_sc_hd__inv_2
xb4  b3      vss vss vdd vdd phi2_b sky130_fd_sc_hd__clkinv_8

* wire loads
cw1 phi1 vss 10f
cw2 phi1_b vss 10f
cw3 phi1d vss 10f
cw4 phi1d_b vss 10f
cw5 phi2 vss 10f
cw6 phi2_b vss 10f
cw7 a1 vss 2f
cw8 a3 vss 2f
cw9 d1 vss 2f
cw10 d2 vss 2f
cw11 b1 vss 2f
cw12 b3 vss 2f
.ends clock_gen
