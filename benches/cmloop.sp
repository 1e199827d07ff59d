cmloop: common-mode loop gain at the CMFB control node, both boost states
* ==========================================================================
* cmloop.sp             CMFB phase margin in the amplify network
* ==========================================================================
.include load.spice
.include amp_fixture.spice
.include amp_network.spice

.param boost_level = 1
.param hsm_level   = 1

* the amplifier's three cells, wired as in its schematic but for the
* control node, which is split into ctrl_in (steering gate) and ctrl_out
* (hold capacitors)
xbias vdd 0 ibias vbn boost hsm vbp1 vbn1 vcp vcn vbp2 vcmref vcma boost_bias
xcore vdd 0 inp inn outp outn ctrl_in vbp1 vbn1 vcp vcn vbp2 vcma phi1 phi1_b amp_core
xcmfb vdd 0 outp outn vcm vcmref ctrl_out phi1 phi1_b phi2 phi2_b cmfb

* summing nodes joined to the inputs
vip  inp sumn 0
vin  inn sump 0

* Loop opened at the control node by a series voltage and a shunt current
* injection. The two runs give the return ratio with the steering gate
* loading the hold capacitors as in the amplifier.
vic  ctrl_in ctrl_out dc 0 ac 0
iic  0 ctrl_in dc 0 ac 0

* dc operating point through 1 GH: balanced outputs, inputs at 0.5 V
ep   dcp 0 vol='0.5 - 0.5*v(outp,outn)'
en   dcn 0 vol='0.5 + 0.5*v(outp,outn)'
lp   dcp inp 1G
ln   dcn inn 1G

* The CMFB control node holds charge only, so its operating point comes
* from this servo. It gives the control voltage that the refresh settles
* to, and a 1 GH inductor opens it for the ac analysis.
ecm  dcc 0 vol='v(vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc ctrl_in 1G

* The series source leaves the control node without a dc path of its own,
* which stalls the operating point at the slow corners, and with the drawn
* cells at ff_cold, without a start near the balanced levels.
.nodeset v(outp)=0.9 v(outn)=0.9 v(ctrl_in)=0.6 v(ctrl_out)=0.6
.nodeset v(xcore.xp)=0.8 v(xcore.xn)=0.8 v(xcore.fp)=0.35 v(xcore.fn)=0.35
.nodeset v(inp)=0.5 v(inn)=0.5 v(xcore.tail)=1.05 v(xcore.ctail)=1
.nodeset v(vcp)=0.55 v(vcn)=1.15 v(vbp1)=0.58 v(vbn1)=0.8 v(vbp2)=0.6

.control
* slew state (boost high)
alter @vic[acmag] = 1
ac dec 40 1k 10g
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 40 1k 10g
alter @iic[acmag] = 0

* settle state (boost low)
alter @vbst[dc] = 0
alter @vic[acmag] = 1
ac dec 40 1k 10g
alter @vic[acmag] = 0
alter @iic[acmag] = 1
ac dec 40 1k 10g
alter @iic[acmag] = 0

* Return ratio from the two-port admittances at the opened point: run 1
* drives the series source, run 2 the shunt current; i(vic) flows from
* ctrl_in to ctrl_out.
let vx = ac1.v(ctrl_in)
let vy = ac1.v(ctrl_out)
let iv = -ac1.i(vic)
let vi = ac2.v(ctrl_in)
let ii = -ac2.i(vic)
let y12 = (iv - (1 + ii)/vi*vx)/(vy - vx)
let y11 = (1 + ii)/vi - y12
let y22 = (-iv - (1/vi - (1 + ii)/vi)*vx)/(vy - vx)
let y21 = 1/vi - (1 + ii)/vi - y22
let t_slew = (y12 + y21)/(y11 + y22)

let vx = ac3.v(ctrl_in)
let vy = ac3.v(ctrl_out)
let iv = -ac3.i(vic)
let vi = ac4.v(ctrl_in)
let ii = -ac4.i(vic)
let y12 = (iv - (1 + ii)/vi*vx)/(vy - vx)
let y11 = (1 + ii)/vi - y12
let y22 = (-iv - (1/vi - (1 + ii)/vi)*vx)/(vy - vx)
let y21 = 1/vi - (1 + ii)/vi - y22
let t_settle = (y12 + y21)/(y11 + y22)

* Below a few hundred kHz the summing nodes carry the output common mode
* back to the input pair, a positive loop that the CMFB overrides, so the
* phase starts near -180 deg. The margin is read where the gain crosses 0 dB.
let db_slew = db(t_slew)
let ph_slew = 180/pi*cph(t_slew)
let db_settle = db(t_settle)
let ph_settle = 180/pi*cph(t_settle)
meas ac f_slew when db_slew=0
meas ac p_slew find ph_slew at=f_slew
meas ac f_settle when db_settle=0
meas ac p_settle find ph_settle at=f_settle
let pm_slew = 180 + p_slew
let pm_settle = 180 + p_settle
let pm_deg = pm_slew
if pm_settle < pm_slew
  let pm_deg = pm_settle
end
let ugf_cm_mhz = f_slew/1e6
print pm_slew pm_settle pm_deg ugf_cm_mhz
.endc
.end
