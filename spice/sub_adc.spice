* ==========================================================================
* sub_adc.spice         six-comparator sub-ADC on its own ladder
* ==========================================================================
.subckt sub_adc vdd vss vbn vinp vinn vrefp_adc vrefn_adc phi1 phi1_b phi2 phi2_b
+ t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b

* ladder, taps every 50 mV
xlad vrefp_adc vrefn_adc vss tap3 tap5 tap7 tap9 tap11 tap13 ladder

* --------------------------------------------------------------------------
* comparators
* --------------------------------------------------------------------------
* Comparator k trips at vinp-vinn = T, so its p side samples the tap at
* 0.9+T/2 and its n side the tap at 0.9-T/2. Each comparator is its own
* instance, because copies made with m would share one mismatch draw.

* t1, T = -500 mV
xin1p  vdd vss vinp  bp1 phi1 phi1_b bootswitch
xin1n  vdd vss vinn  bn1 phi1 phi1_b bootswitch
xrf1p  vdd vss tap3  bp1 phi2 phi2_b tgate
xrf1n  vdd vss tap13 bn1 phi2 phi2_b tgate
xcmp1  vdd vss vbn bp1 bn1 vrefn_adc phi1 phi2 t1 t1_b comparator

* t2, T = -300 mV
xin2p  vdd vss vinp  bp2 phi1 phi1_b bootswitch
xin2n  vdd vss vinn  bn2 phi1 phi1_b bootswitch
xrf2p  vdd vss tap5  bp2 phi2 phi2_b tgate
xrf2n  vdd vss tap11 bn2 phi2 phi2_b tgate
xcmp2  vdd vss vbn bp2 bn2 vrefn_adc phi1 phi2 t2 t2_b comparator

* t3, T = -100 mV
xin3p  vdd vss vinp  bp3 phi1 phi1_b bootswitch
xin3n  vdd vss vinn  bn3 phi1 phi1_b bootswitch
xrf3p  vdd vss tap7  bp3 phi2 phi2_b tgate
xrf3n  vdd vss tap9  bn3 phi2 phi2_b tgate
xcmp3  vdd vss vbn bp3 bn3 vrefn_adc phi1 phi2 t3 t3_b comparator

* t4, T = +100 mV
xin4p  vdd vss vinp  bp4 phi1 phi1_b bootswitch
xin4n  vdd vss vinn  bn4 phi1 phi1_b bootswitch
xrf4p  vdd vss tap9  bp4 phi2 phi2_b tgate
xrf4n  vdd vss tap7  bn4 phi2 phi2_b tgate
xcmp4  vdd vss vbn bp4 bn4 vrefn_adc phi1 phi2 t4 t4_b comparator

* t5, T = +300 mV
xin5p  vdd vss vinp  bp5 phi1 phi1_b bootswitch
xin5n  vdd vss vinn  bn5 phi1 phi1_b bootswitch
xrf5p  vdd vss tap11 bp5 phi2 phi2_b tgate
xrf5n  vdd vss tap5  bn5 phi2 phi2_b tgate
xcmp5  vdd vss vbn bp5 bn5 vrefn_adc phi1 phi2 t5 t5_b comparator

* t6, T = +500 mV
xin6p  vdd vss vinp  bp6 phi1 phi1_b bootswitch
xin6n  vdd vss vinn  bn6 phi1 phi1_b bootswitch
xrf6p  vdd vss tap13 bp6 phi2 phi2_b tgate
xrf6n  vdd vss tap3  bn6 phi2 phi2_b tgate
xcmp6  vdd vss vbn bp6 bn6 vrefn_adc phi1 phi2 t6 t6_b comparator

* --------------------------------------------------------------------------
* wire loads from layout/floorplan.tcl
* --------------------------------------------------------------------------
* Half-perimeter of each net's pins in the floorplan, metal3 at 0.0437 fF/um:
* each comparator input joins its bootswitch and reference gate, each tap
* its reference gates on both sides of the comparator row.
cwt3   tap3  vss 7.89f
cwt5   tap5  vss 5.27f
cwt7   tap7  vss 2.65f
cwt9   tap9  vss 1.95f
cwt11  tap11 vss 4.57f
cwt13  tap13 vss 7.19f
cwp1   bp1   vss 3.31f
cwn1   bn1   vss 2.82f
cwp2   bp2   vss 3.31f
cwn2   bn2   vss 2.82f
cwp3   bp3   vss 3.31f
cwn3   bn3   vss 2.82f
cwp4   bp4   vss 3.31f
cwn4   bn4   vss 2.82f
cwp5   bp5   vss 3.31f
cwn5   bn5   vss 2.82f
cwp6   bp6   vss 3.31f
cwn6   bn6   vss 2.82f

* outputs to the decoder, whose kit cells the floorplan does not place
cwo1   t1    vss 10f
cwo2   t2    vss 10f
cwo3   t3    vss 10f
cwo4   t4    vss 10f
cwo5   t5    vss 10f
cwo6   t6    vss 10f
cwb1   t1_b  vss 10f
cwb2   t2_b  vss 10f
cwb3   t3_b  vss 10f
cwb4   t4_b  vss 10f
cwb5   t5_b  vss 10f
cwb6   t6_b  vss 10f
.ends
