loop: differential loop gain of the amplifier alone, both boost states
* ==========================================================================
* loop_alone.sp         phase margin of the amplifier in a MIM network
* ==========================================================================
* The amplifier's own configuration judges the drawn cells alone, so the
* network holds kit capacitors and no switch. The stage's loop.sp closes
* the loop through the MDAC as netlisted.
.include ../spice/amplifier.spice
.include load.spice
.include amp_fixture.spice
.include amp_network.spice

.param boost_level = 1
.param hsm_level   = 1

xdut vdd 0 inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* Loop opened at the amplifier inputs by a series voltage and a shunt
* current injection, each side in antiphase. The two runs give the return
* ratio with the input capacitance loading the network as in the stage.
vip  inp sumn dc 0 ac 0
vin  inn sump dc 0 ac 0
iip  0 inp dc 0 ac 0
iin  0 inn dc 0 ac 0

* dc operating point through 1 GH: balanced outputs, inputs at 0.5 V
ep   dcp 0 vol='0.5 - 0.5*v(outp,outn)'
en   dcn 0 vol='0.5 + 0.5*v(outp,outn)'
lp   dcp inp 1G
ln   dcn inn 1G

* The CMFB control node holds charge only, so its operating point comes
* from this servo. It gives the control voltage that the refresh settles
* to, and a 1 GH inductor opens it for the ac analysis.
ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G

* The extracted amplifier's operating point stalls at ff_cold without a
* start near its balanced levels.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.ctrl)=0.6
.nodeset v(xdut.xcore.xp)=0.85 v(xdut.xcore.xn)=0.85 v(xdut.xcore.fp)=0.35 v(xdut.xcore.fn)=0.35

.control
* slew state (boost high)
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 40 1k 10g
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 40 1k 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0

* settle state (boost low)
alter @vbst[dc] = 0
alter @vip[acmag] = 1
alter @vin[acmag] = 1
alter @vin[acphase] = 180
ac dec 40 1k 10g
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iip[acmag] = 1
alter @iin[acmag] = 1
alter @iin[acphase] = 180
ac dec 40 1k 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0

* Return ratio from the two-port admittances at the opened point, side p:
* run 1 drives the series source, run 2 the shunt current; i(vip) flows
* from inp to sumn.
let vx = ac1.v(inp)
let vy = ac1.v(sumn)
let iv = -ac1.i(vip)
let vi = ac2.v(inp)
let ii = -ac2.i(vip)
let y12 = (iv - (1 + ii)/vi*vx)/(vy - vx)
let y11 = (1 + ii)/vi - y12
let y22 = (-iv - (1/vi - (1 + ii)/vi)*vx)/(vy - vx)
let y21 = 1/vi - (1 + ii)/vi - y22
let t_slew = (y12 + y21)/(y11 + y22)

let vx = ac3.v(inp)
let vy = ac3.v(sumn)
let iv = -ac3.i(vip)
let vi = ac4.v(inp)
let ii = -ac4.i(vip)
let y12 = (iv - (1 + ii)/vi*vx)/(vy - vx)
let y11 = (1 + ii)/vi - y12
let y22 = (-iv - (1/vi - (1 + ii)/vi)*vx)/(vy - vx)
let y21 = 1/vi - (1 + ii)/vi - y22
let t_settle = (y12 + y21)/(y11 + y22)

let db_slew = db(t_slew)
let ph_slew = 180/pi*cph(t_slew)
let db_settle = db(t_settle)
let ph_settle = 180/pi*cph(t_settle)
meas ac f_slew when db_slew=0
meas ac p_slew find ph_slew at=f_slew
meas ac f_settle when db_settle=0
meas ac p_settle find ph_settle at=f_settle
let pm_slew_deg = 180 + p_slew
let pm_settle_deg = 180 + p_settle
let ugf_slew_mhz = f_slew/1e6
let ugf_settle_mhz = f_settle/1e6
print pm_slew_deg pm_settle_deg ugf_slew_mhz ugf_settle_mhz
.endc
.end
