* ==========================================================================
* dac_decode.spice      thermometer code to DAC switch gates
* ==========================================================================
* php/phn drive the PMOS switches to vrefp (low is on), plp/pln the NMOS
* switches to vrefn. Every gate is gated by phi2, so the DAC is open while
* the bottom plates track the input.
.subckt dac_decode vdd vss phi2 phi2_b
+ t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6

* half 1
xhp1 phi2   t1   vss vss vdd vdd php1 sky130_fd_sc_hd__nand2_1
xlp1 phi2_b t1   vss vss vdd vdd plp1 sky130_fd_sc_hd__nor2_1
xhn1 phi2   t1_b vss vss vdd vdd phn1 sky130_fd_sc_hd__nand2_1
xln1 phi2_b t1_b vss vss vdd vdd pln1 sky130_fd_sc_hd__nor2_1

* half 2
xhp2 phi2   t2   vss vss vdd vdd php2 sky130_fd_sc_hd__nand2_1
xlp2 phi2_b t2   vss vss vdd vdd plp2 sky130_fd_sc_hd__nor2_1
xhn2 phi2   t2_b vss vss vdd vdd phn2 sky130_fd_sc_hd__nand2_1
xln2 phi2_b t2_b vss vss vdd vdd pln2 sky130_fd_sc_hd__nor2_1

* half 3
xhp3 phi2   t3   vss vss vdd vdd php3 sky130_fd_sc_hd__nand2_1
xlp3 phi2_b t3   vss vss vdd vdd plp3 sky130_fd_sc_hd__nor2_1
xhn3 phi2   t3_b vss vss vdd vdd phn3 sky130_fd_sc_hd__nand2_1
xln3 phi2_b t3_b vss vss vdd vdd pln3 sky130_fd_sc_hd__nor2_1

* half 4
xhp4 phi2   t4   vss vss vdd vdd php4 sky130_fd_sc_hd__nand2_1
xlp4 phi2_b t4   vss vss vdd vdd plp4 sky130_fd_sc_hd__nor2_1
xhn4 phi2   t4_b vss vss vdd vdd phn4 sky130_fd_sc_hd__nand2_1
xln4 phi2_b t4_b vss vss vdd vdd pln4 sky130_fd_sc_hd__nor2_1

* half 5
xhp5 phi2   t5   vss vss vdd vdd php5 sky130_fd_sc_hd__nand2_1
xlp5 phi2_b t5   vss vss vdd vdd plp5 sky130_fd_sc_hd__nor2_1
xhn5 phi2   t5_b vss vss vdd vdd phn5 sky130_fd_sc_hd__nand2_1
xln5 phi2_b t5_b vss vss vdd vdd pln5 sky130_fd_sc_hd__nor2_1

* half 6
xhp6 phi2   t6   vss vss vdd vdd php6 sky130_fd_sc_hd__nand2_1
xlp6 phi2_b t6   vss vss vdd vdd plp6 sky130_fd_sc_hd__nor2_1
xhn6 phi2   t6_b vss vss vdd vdd phn6 sky130_fd_sc_hd__nand2_1
xln6 phi2_b t6_b vss vss vdd vdd pln6 sky130_fd_sc_hd__nor2_1

* wire loads
cwg1 php1 vss 2f
cwl1 plp1 vss 2f
cwm1 phn1 vss 2f
cwn1 pln1 vss 2f
cwg2 php2 vss 2f
cwl2 plp2 vss 2f
cwm2 phn2 vss 2f
cwn2 pln2 vss 2f
cwg3 php3 vss 2f
cwl3 plp3 vss 2f
cwm3 phn3 vss 2f
cwn3 pln3 vss 2f
cwg4 php4 vss 2f
cwl4 plp4 vss 2f
cwm4 phn4 vss 2f
cwn4 pln4 vss 2f
cwg5 php5 vss 2f
cwl5 plp5 vss 2f
cwm5 phn5 vss 2f
cwn5 pln5 vss 2f
cwg6 php6 vss 2f
cwl6 plp6 vss 2f
cwm6 phn6 vss 2f
cwn6 pln6 vss 2f
.ends dac_decode
