* ==========================================================================
* amp_fixture.spice     amplifier supplies and controls, amplify phase held
* ==========================================================================
* The deck sets boost_level and hsm_level (0 or 1). The clocks stay in the
* amplify phase, so the CMFB sits in its hold state and the next stage
* samples.

* supply
vdd   vdd_s 0 {vdd}
rvdd  vdd_s vdd 0.5

* bias, common mode and DAC reference, 20 ohm each
ibias vdd_s ibias 10u
vcm   vcm_s  0 0.9
rcm   vcm_s  vcm  20
vref  vref_s 0 0.9
rref  vref_s vref 20

* clocks held in phi2, 50 ohm
vphi1  phi1_s   0 0
rphi1  phi1_s   phi1   50
vphi1b phi1_b_s 0 {vdd}
rphi1b phi1_b_s phi1_b 50
vphi2  phi2_s   0 {vdd}
rphi2  phi2_s   phi2   50
vphi2b phi2_b_s 0 0
rphi2b phi2_b_s phi2_b 50

* boost and mode, 50 ohm
vbst  boost_s 0 {boost_level*vdd}
rbst  boost_s boost 50
vhsm  hsm_s   0 {hsm_level*vdd}
rhsm  hsm_s   hsm   50

* next stage in its sampling phase
xload vdd 0 outp outn vcm phi1 phi2 phi2_b next_stage_load
