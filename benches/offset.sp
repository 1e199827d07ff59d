offset: sub-ADC trip points by bisection against the ladder thresholds
* ==========================================================================
* offset.sp             comparator trip points, bisection per comparator
* ==========================================================================
.include ../spice/sub_adc.spice
.include adc_fixture.spice

* --------------------------------------------------------------------------
* supplies, references and bias
* --------------------------------------------------------------------------
* vaux feeds the clock drivers and the bias, so vsup carries the sub-ADC alone.
vsup   vsup_src 0 {vdd}
rsup   vsup_src vdd 0.5
vaux   vaux 0 {vdd}
vrefp  vrefp_src 0 1.3
rrefp  vrefp_src vrefp_adc 20
vrefn  vrefn_src 0 0.5
rrefn  vrefn_src vrefn_adc 20
xbias  vaux 0 vbn adc_bias

* --------------------------------------------------------------------------
* input, 50 ohm per side
* --------------------------------------------------------------------------
* Cycle k (phi1 falls at k*100 ns) offers comparator k its trial level. The
* control section rewrites both staircases before every run; each level is
* applied 20 ns into phi2, well after the previous decision.
vinp  inp_src 0 pwl(0 0.65 120n 0.65 121n 0.75 220n 0.75 221n 0.85 320n 0.85 321n 0.95
+                   420n 0.95 421n 1.05 520n 1.05 521n 1.15)
vinn  inn_src 0 pwl(0 1.15 120n 1.15 121n 1.05 220n 1.05 221n 0.95 320n 0.95 321n 0.85
+                   420n 0.85 421n 0.75 520n 0.75 521n 0.65)
rinp  inp_src vinp 50
rinn  inn_src vinn 50

* --------------------------------------------------------------------------
* clocks, 100 ns period: phi2 from 2.5 ns, phi1 from 50 ns
* --------------------------------------------------------------------------
* The sources are inverted because each driver is one kit inverter.
vp1    p1_src  0 pulse({vdd} 0 50n  0.2n 0.2n 49.8n 100n)
vp1b   p1b_src 0 pulse(0 {vdd} 50n  0.2n 0.2n 49.8n 100n)
vp2    p2_src  0 pulse({vdd} 0 2.5n 0.2n 0.2n 44.8n 100n)
vp2b   p2b_src 0 pulse(0 {vdd} 2.5n 0.2n 0.2n 44.8n 100n)
rp1    p1_src  p1_in  50
rp1b   p1b_src p1b_in 50
rp2    p2_src  p2_in  50
rp2b   p2b_src p2b_in 50
xdp1   p1_in  0 0 vaux vaux phi1   sky130_fd_sc_hd__inv_4
xdp1b  p1b_in 0 0 vaux vaux phi1_b sky130_fd_sc_hd__inv_4
xdp2   p2_in  0 0 vaux vaux phi2   sky130_fd_sc_hd__inv_4
xdp2b  p2b_in 0 0 vaux vaux phi2_b sky130_fd_sc_hd__inv_4

* --------------------------------------------------------------------------
* sub-ADC and decoder load
* --------------------------------------------------------------------------
xdut  vdd 0 vbn vinp vinn vrefp_adc vrefn_adc phi1 phi1_b phi2 phi2_b
+     t1 t2 t3 t4 t5 t6 t1_b t2_b t3_b t4_b t5_b t6_b sub_adc
xl1   0 t1   adc_decoder_load
xl2   0 t2   adc_decoder_load
xl3   0 t3   adc_decoder_load
xl4   0 t4   adc_decoder_load
xl5   0 t5   adc_decoder_load
xl6   0 t6   adc_decoder_load
xlb1  0 t1_b adc_decoder_load
xlb2  0 t2_b adc_decoder_load
xlb3  0 t3_b adc_decoder_load
xlb4  0 t4_b adc_decoder_load
xlb5  0 t5_b adc_decoder_load
xlb6  0 t6_b adc_decoder_load

* KLU and device bypass halve the run time, which the 20-sample row needs.
.option klu bypass=1

.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t1_b) v(t2_b) v(t3_b) v(t4_b) v(t5_b) v(t6_b)
+ v(phi1) v(vdd) i(vsup) i(vrefp) i(vrefn)

* The search changes only the input staircase, through alter, so the circuit
* and its mismatch draw are expanded once. A reset re-expands every device.
let threshold = vector(6)*0.2 - 0.5
let lo        = threshold - 0.064
let hi        = threshold + 0.064
let mid       = threshold
let up        = vector(6)
let mid6      = vector(6)
let up6       = vector(6)
let mid7      = vector(6)
let up7       = vector(6)
let again     = vector(6)
let pass      = 0

* --------------------------------------------------------------------------
* seven decisions a comparator, to 1 mV
* --------------------------------------------------------------------------
repeat 7
  setplot const
  let pass = pass + 1
  let mid = (lo + hi)/2
  let p1 = 0.9 + mid[0]/2
  let p2 = 0.9 + mid[1]/2
  let p3 = 0.9 + mid[2]/2
  let p4 = 0.9 + mid[3]/2
  let p5 = 0.9 + mid[4]/2
  let p6 = 0.9 + mid[5]/2
  let n1 = 1.8 - p1
  let n2 = 1.8 - p2
  let n3 = 1.8 - p3
  let n4 = 1.8 - p4
  let n5 = 1.8 - p5
  let n6 = 1.8 - p6
  alter @vinp[pwl] = [ 0 $&p1 120n $&p1 121n $&p2 220n $&p2 221n $&p3 320n $&p3 321n $&p4 420n $&p4 421n $&p5 520n $&p5 521n $&p6 ]
  alter @vinn[pwl] = [ 0 $&n1 120n $&n1 121n $&n2 220n $&n2 221n $&n3 320n $&n3 321n $&n4 420n $&n4 421n $&n5 520n $&n5 521n $&n6 ]
  tran 25n 620n 0 25n

  * decision k is read 20 ns after phi1 falls at k*100 ns, on the staircase's
  * own breakpoint, so the 25 ns step limit always leaves a point there
  let half = vecmax(v(vdd))/2
  let const.up[0] = vecmax(v(t1)*(time gt 119.5n)*(time lt 120.5n)) gt half
  let const.up[1] = vecmax(v(t2)*(time gt 219.5n)*(time lt 220.5n)) gt half
  let const.up[2] = vecmax(v(t3)*(time gt 319.5n)*(time lt 320.5n)) gt half
  let const.up[3] = vecmax(v(t4)*(time gt 419.5n)*(time lt 420.5n)) gt half
  let const.up[4] = vecmax(v(t5)*(time gt 519.5n)*(time lt 520.5n)) gt half
  let const.up[5] = vecmax(v(t6)*(time gt 619.5n)*(time lt 620.5n)) gt half
  destroy $curplot

  setplot const
  let hi = up*mid + (1 - up)*hi
  let lo = up*lo + (1 - up)*mid
  if pass = 6
    let mid6 = mid
    let up6  = up
  end
  if pass = 7
    let mid7 = mid
    let up7  = up
  end
end

setplot const
let trip   = (lo + hi)/2
let offset = (trip - threshold)*1000
let worst  = vecmax(abs(offset))
let each   = offset[0]
echo "offset1_mv = $&each"
let each   = offset[1]
echo "offset2_mv = $&each"
let each   = offset[2]
echo "offset3_mv = $&each"
let each   = offset[3]
echo "offset4_mv = $&each"
let each   = offset[4]
echo "offset5_mv = $&each"
let each   = offset[5]
echo "offset6_mv = $&each"
echo "offset_max_mv = $&worst"

* --------------------------------------------------------------------------
* repeat the last two decisions after a reset
* --------------------------------------------------------------------------
* The reset re-expands the circuit; the two runs then repeat the sixth
* and seventh runs exactly. A redrawn sample shows as changed decisions this
* close to the trip points.
reset
let changes = 0
foreach which 6 7
  setplot const
  if $which = 6
    let mid = mid6
  else
    let mid = mid7
  end
  let p1 = 0.9 + mid[0]/2
  let p2 = 0.9 + mid[1]/2
  let p3 = 0.9 + mid[2]/2
  let p4 = 0.9 + mid[3]/2
  let p5 = 0.9 + mid[4]/2
  let p6 = 0.9 + mid[5]/2
  let n1 = 1.8 - p1
  let n2 = 1.8 - p2
  let n3 = 1.8 - p3
  let n4 = 1.8 - p4
  let n5 = 1.8 - p5
  let n6 = 1.8 - p6
  alter @vinp[pwl] = [ 0 $&p1 120n $&p1 121n $&p2 220n $&p2 221n $&p3 320n $&p3 321n $&p4 420n $&p4 421n $&p5 520n $&p5 521n $&p6 ]
  alter @vinn[pwl] = [ 0 $&n1 120n $&n1 121n $&n2 220n $&n2 221n $&n3 320n $&n3 321n $&n4 420n $&n4 421n $&n5 520n $&n5 521n $&n6 ]
  tran 25n 620n 0 25n
  let half = vecmax(v(vdd))/2
  let const.again[0] = vecmax(v(t1)*(time gt 119.5n)*(time lt 120.5n)) gt half
  let const.again[1] = vecmax(v(t2)*(time gt 219.5n)*(time lt 220.5n)) gt half
  let const.again[2] = vecmax(v(t3)*(time gt 319.5n)*(time lt 320.5n)) gt half
  let const.again[3] = vecmax(v(t4)*(time gt 419.5n)*(time lt 420.5n)) gt half
  let const.again[4] = vecmax(v(t5)*(time gt 519.5n)*(time lt 520.5n)) gt half
  let const.again[5] = vecmax(v(t6)*(time gt 619.5n)*(time lt 620.5n)) gt half
  destroy $curplot
  setplot const
  if $which = 6
    let changes = changes + 6*mean(abs(again - up6))
  else
    let changes = changes + 6*mean(abs(again - up7))
  end
end
echo "repeat_changes = $&changes"

* --------------------------------------------------------------------------
* decision time at 1 mV overdrive, and supply current
* --------------------------------------------------------------------------
* Comparators 2 to 6 rise in cycles 2 to 6, after lower levels cleared them.
* Comparator 1 starts undefined, so it is timed falling in cycle 7.
setplot const
let p1 = 0.9 + (trip[0] + 0.001)/2
let p2 = 0.9 + (trip[1] + 0.001)/2
let p3 = 0.9 + (trip[2] + 0.001)/2
let p4 = 0.9 + (trip[3] + 0.001)/2
let p5 = 0.9 + (trip[4] + 0.001)/2
let p6 = 0.9 + (trip[5] + 0.001)/2
let p7 = 0.9 + (trip[0] - 0.001)/2
let n1 = 1.8 - p1
let n2 = 1.8 - p2
let n3 = 1.8 - p3
let n4 = 1.8 - p4
let n5 = 1.8 - p5
let n6 = 1.8 - p6
let n7 = 1.8 - p7
alter @vinp[pwl] = [ 0 $&p1 120n $&p1 121n $&p2 220n $&p2 221n $&p3 320n $&p3 321n $&p4 420n $&p4 421n $&p5 520n $&p5 521n $&p6 620n $&p6 621n $&p7 ]
alter @vinn[pwl] = [ 0 $&n1 120n $&n1 121n $&n2 220n $&n2 221n $&n3 320n $&n3 321n $&n4 420n $&n4 421n $&n5 520n $&n5 521n $&n6 620n $&n6 621n $&n7 ]
tran 25n 720n 0 25n
let half = vecmax(v(vdd))/2
let sup  = vecmax(v(vdd))
meas tran rise2 trig v(phi1) val=$&half fall=2 targ v(t2)   val=$&half rise=1 td=190n
meas tran rise3 trig v(phi1) val=$&half fall=3 targ v(t3)   val=$&half rise=1 td=290n
meas tran rise4 trig v(phi1) val=$&half fall=4 targ v(t4)   val=$&half rise=1 td=390n
meas tran rise5 trig v(phi1) val=$&half fall=5 targ v(t5)   val=$&half rise=1 td=490n
meas tran rise6 trig v(phi1) val=$&half fall=6 targ v(t6)   val=$&half rise=1 td=590n
meas tran riseb1 trig v(phi1) val=$&half fall=7 targ v(t1_b) val=$&half rise=1 td=690n
meas tran fallb2 trig v(phi1) val=$&half fall=2 targ v(t2_b) val=$&half fall=1 td=190n
meas tran fallb3 trig v(phi1) val=$&half fall=3 targ v(t3_b) val=$&half fall=1 td=290n
meas tran fallb4 trig v(phi1) val=$&half fall=4 targ v(t4_b) val=$&half fall=1 td=390n
meas tran fallb5 trig v(phi1) val=$&half fall=5 targ v(t5_b) val=$&half fall=1 td=490n
meas tran fallb6 trig v(phi1) val=$&half fall=6 targ v(t6_b) val=$&half fall=1 td=590n
meas tran fall1 trig v(phi1) val=$&half fall=7 targ v(t1)   val=$&half fall=1 td=690n
let times = vector(12)
let times[0]  = fall1
let times[1]  = rise2
let times[2]  = rise3
let times[3]  = rise4
let times[4]  = rise5
let times[5]  = rise6
let times[6]  = riseb1
let times[7]  = fallb2
let times[8]  = fallb3
let times[9]  = fallb4
let times[10] = fallb5
let times[11] = fallb6
let decision = vecmax(times)*1e9

* whole periods of vdd and of the ladder's references
meas tran idd   avg i(vsup)  from=200n to=600n
meas tran irefp avg i(vrefp) from=200n to=600n
meas tran irefn avg i(vrefn) from=200n to=600n
let idd_ua    = -idd*1e6
let ladder_ua = -irefp*1e6
let power_uw  = (sup*(-idd) - 1.3*irefp - 0.5*irefn)*1e6
echo "decision_ns = $&decision"
echo "idd_ua = $&idd_ua"
echo "ladder_ua = $&ladder_ua"
echo "power_uw = $&power_uw"
.endc
.end
