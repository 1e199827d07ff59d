loop: differential loop gain in the MDAC amplify network, both boost states
* ==========================================================================
* loop.sp               phase margin at the stage feedback factor
* ==========================================================================
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include ../spice/dac_decode.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 1
.param hsm_level   = 1

* Boost of a bootswitch gate over its input while on, as a fraction of vdd.
* The switch bench gives 0.84 at tt. It is a capacitive divider, so it
* holds at every corner within a few percent.
.param boot_ratio = 0.84

xdut vdd 0 inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* --------------------------------------------------------------------------
* MDAC in its amplify phase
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

xmdac vdd 0 vinp vinn vrefp vrefn sump sumn outp outn phi1 phi1d phi1d_b phi2 phi2_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 mdac
xdec vdd 0 phi2 phi2_b t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 dac_decode

* thermometer code, mid-scale first: halves 1 to 3 of side p on vrefp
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

* The bootstrap capacitors hold no dc level, so each flip switch's gate is
* held at its input plus the boost through 1 GH, open for the ac analysis.
efp  gfp 0 vol='v(outp) + boot_ratio*v(vdd)'
efn  gfn 0 vol='v(outn) + boot_ratio*v(vdd)'
lfp1 gfp xmdac.xsffp1.gate 1G
lfp2 gfp xmdac.xsffp2.gate 1G
lfp3 gfp xmdac.xsffp3.gate 1G
lfp4 gfp xmdac.xsffp4.gate 1G
lfn1 gfn xmdac.xsffn1.gate 1G
lfn2 gfn xmdac.xsffn2.gate 1G
lfn3 gfn xmdac.xsffn3.gate 1G
lfn4 gfn xmdac.xsffn4.gate 1G

* --------------------------------------------------------------------------
* loop opening
* --------------------------------------------------------------------------
* Opened at the amplifier inputs by a series voltage and a shunt current
* injection, each side in antiphase. The two runs give the return ratio
* with the input capacitance loading the network as in the stage.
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

.control
* loop gain tables
set wr_singlescale
set wr_vecnames

* slew state (boost high) and settle state (boost low), each at mid-scale
* and at the top code, where side p has all six halves on the PMOS
* switches to vrefp
let vdd_level = @vdd[dc]
let pm_slew = vector(2)
let pm_settle = vector(2)
let ugf_slew = vector(2)
let ugf_settle = vector(2)
foreach code 0 1
  if $code = 1
    alter @vt4[dc] = $&vdd_level
    alter @vt5[dc] = $&vdd_level
    alter @vt6[dc] = $&vdd_level
    alter @vt4b[dc] = 0
    alter @vt5b[dc] = 0
    alter @vt6b[dc] = 0
  end
  foreach state 1 0
    alter @vbst[dc] = $state*$&vdd_level
    alter @vip[acmag] = 1
    alter @vin[acmag] = 1
    alter @vin[acphase] = 180
    ac dec 40 1k 10g
    set series = $curplot
    alter @vip[acmag] = 0
    alter @vin[acmag] = 0
    alter @iip[acmag] = 1
    alter @iin[acmag] = 1
    alter @iin[acphase] = 180
    ac dec 40 1k 10g
    let vx = {$series}.v(inp)
    let vy = {$series}.v(sumn)
    let iv = -{$series}.i(vip)
    let vi = v(inp)
    let ii = -i(vip)
    alter @iip[acmag] = 0
    alter @iin[acmag] = 0

    * Return ratio from the two-port admittances at the opened point, side
    * p: the first run drives the series source, the second the shunt
    * current; i(vip) flows from inp to sumn.
    let y12 = (iv - (1 + ii)/vi*vx)/(vy - vx)
    let y11 = (1 + ii)/vi - y12
    let y22 = (-iv - (1/vi - (1 + ii)/vi)*vx)/(vy - vx)
    let y21 = 1/vi - (1 + ii)/vi - y22
    let ret = (y12 + y21)/(y11 + y22)
    let ret_db = db(ret)
    let ret_ph = 180/pi*cph(ret)
    * loop gain at mid-scale
    if $code = 0
      if $state = 1
        wrdata loop_slew.dat ret_db ret_ph
      else
        wrdata loop_settle.dat ret_db ret_ph
      end
    end
    meas ac f_cross when ret_db=0
    meas ac p_cross find ret_ph at=f_cross
    if $state = 1
      let pm_slew[$code] = 180 + p_cross
      let ugf_slew[$code] = f_cross/1e6
    else
      let pm_settle[$code] = 180 + p_cross
      let ugf_settle[$code] = f_cross/1e6
    end
  end
end

* amp_figures.py takes the worse code of each state
let pm_slew_mid_deg = pm_slew[0]
let pm_slew_top_deg = pm_slew[1]
let pm_settle_mid_deg = pm_settle[0]
let pm_settle_top_deg = pm_settle[1]
let ugf_slew_mhz = ugf_slew[0]
let ugf_settle_mhz = ugf_settle[0]
print pm_slew_mid_deg pm_slew_top_deg pm_settle_mid_deg pm_settle_top_deg
print ugf_slew_mhz ugf_settle_mhz
.endc
.end
