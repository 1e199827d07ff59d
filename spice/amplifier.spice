* ==========================================================================
* amplifier.spice       two-stage amplifier with boost bias and CMFB
* ==========================================================================
.subckt amplifier vdd vss inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b

xbias vdd vss ibias vbn boost hsm vbp1 vbn1 vcp vcn vbp2 vcmref vcma boost_bias
xcore vdd vss inp inn outp outn ctrl vbp1 vbn1 vcp vcn vbp2 vcma phi1 phi1_b amp_core
xcmfb vdd vss outp outn vcm vcmref ctrl phi1 phi1_b phi2 phi2_b cmfb

* nets between the drawn leaves, until the amplifier is assembled
cwvbp1  vbp1  vss 10f
cwvbn1  vbn1  vss 10f
cwvcp   vcp   vss 10f
cwvcn   vcn   vss 10f
cwvbp2  vbp2  vss 10f
cwvcma  vcma  vss 10f
cwvcmr  vcmref vss 10f
cwctrl  ctrl  vss 10f
.ends amplifier
