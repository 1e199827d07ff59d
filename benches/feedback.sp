feedback: feedback factor of the MDAC amplify network with the amplifier's input
* ==========================================================================
* feedback.sp           feedback factor with the amplifier input on it
* ==========================================================================
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include ../spice/dac_decode.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 0
.param hsm_level   = 1

* Boost of a bootswitch gate over its input while on, as a fraction of vdd,
* as in the loop bench.
.param boot_ratio = 0.84

* The amplifier's inputs load the summing nodes as in the stage, but its
* outputs drive only their own load, and ideal sources drive the MDAC's
* output terminals. v(sum)/v(out) is then the feedback factor with the
* amplifier's input capacitance, which the loop bench's opening leaves
* unloaded because its injection holds the inputs at a virtual ground.
xdut vdd 0 sumn sump outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* --------------------------------------------------------------------------
* MDAC in its amplify phase, outputs driven
* --------------------------------------------------------------------------
vrefp  vrefp_s 0 1.3
rrefp  vrefp_s vrefp 20
vrefn  vrefn_s 0 0.5
rrefn  vrefn_s vrefn 20
vinp   vinp_s  0 0.9
rinp   vinp_s  vinp 50
vinn   vinn_s  0 0.9
rinn   vinn_s  vinn 50
vphi1d  phi1d_s   0 0
rphi1d  phi1d_s   phi1d   50
vphi1db phi1d_b_s 0 {vdd}
rphi1db phi1d_b_s phi1d_b 50

vmp mp 0 dc 0.9 ac 0.5
vmn mn 0 dc 0.9 ac 0.5 180

xmdac vdd 0 vinp vinn vrefp vrefn sump sumn mp mn phi1 phi1d phi1d_b phi2 phi2_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 mdac
xdec vdd 0 phi2 phi2_b t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 dac_decode

* mid-scale code
vt1  t1  0 {vdd}
vt2  t2  0 {vdd}
vt3  t3  0 {vdd}
vt4  t4  0 0
vt5  t5  0 0
vt6  t6  0 0
vt1b t1_b 0 0
vt2b t2_b 0 0
vt3b t3_b 0 0
vt4b t4_b 0 {vdd}
vt5b t5_b 0 {vdd}
vt6b t6_b 0 {vdd}

* flip switch gates held at their input plus the boost, open for ac
efp  gfp 0 vol='v(mp) + boot_ratio*v(vdd)'
efn  gfn 0 vol='v(mn) + boot_ratio*v(vdd)'
lfp1 gfp xmdac.xsffp1.gate 1G
lfp2 gfp xmdac.xsffp2.gate 1G
lfp3 gfp xmdac.xsffp3.gate 1G
lfp4 gfp xmdac.xsffp4.gate 1G
lfn1 gfn xmdac.xsffn1.gate 1G
lfn2 gfn xmdac.xsffn2.gate 1G
lfn3 gfn xmdac.xsffn3.gate 1G
lfn4 gfn xmdac.xsffn4.gate 1G

* --------------------------------------------------------------------------
* dc paths
* --------------------------------------------------------------------------
* The summing nodes take the level that balances the amplifier's outputs,
* and the CMFB control node the level of its refresh, each through 1 GH.
ep   dcp 0 vol='0.5 - 0.5*v(outp,outn)'
en   dcn 0 vol='0.5 + 0.5*v(outp,outn)'
lp   dcp sumn 1G
ln   dcn sump 1G
ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G

.control
ac lin 1 1meg 1meg
let feedback_factor = mag((v(sump) - v(sumn))/(v(mp) - v(mn)))
print feedback_factor
.endc
.end
