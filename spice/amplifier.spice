* ==========================================================================
* amplifier.spice       two-stage amplifier with boost bias and CMFB
* ==========================================================================
.subckt amplifier vdd vss inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b

xbias vdd vss ibias vbn boost hsm vbp1 vbn1 vcp vcn vbp2 vcmref vcma boost_bias
xcore vdd vss inp inn outp outn ctrl vbp1 vbn1 vcp vcn vbp2 vcma phi1 phi1_b amp_core
xcmfb vdd vss outp outn vcm vcmref ctrl phi1 phi1_b phi2 phi2_b cmfb

* nets between the drawn leaves, from layout/floorplan.tcl (metal3,
* 0.0437 fF/um over the half-perimeter of each net's pins)
cwvbp1  vbp1   vss 6.26f
cwvbn1  vbn1   vss 6.26f
cwvcp   vcp    vss 2.19f
cwvcn   vcn    vss 4.71f
cwvbp2  vbp2   vss 4.54f
cwvcma  vcma   vss 3.98f
cwvcmr  vcmref vss 7.36f
cwctrl  ctrl   vss 2.39f
.ends amplifier
