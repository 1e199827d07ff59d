noise: .noise estimate of the MDAC amplify network output, both boost states
* ==========================================================================
* noise.sp              .noise estimate of the closed amplify loop
* ==========================================================================
.include ../spice/amplifier.spice
.include ../spice/mdac.spice
.include ../spice/dac_decode.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 1
.param hsm_level   = 1

* Keep the default solver, because KLU breaks .noise.
.options sparse

* Boost of a bootswitch gate over its input while on, as a fraction of vdd.
* The switch bench gives 0.84 at tt. It is a capacitive divider, so it
* holds at every corner within a few percent.
.param boot_ratio = 0.84

* amplifier inputs on the summing nodes, as in the stage
xdut vdd 0 sumn sump outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* --------------------------------------------------------------------------
* MDAC in its amplify phase
* --------------------------------------------------------------------------
vrefp  vrefp_s 0 1.3
rrefp  vrefp_s vrefp 20
vrefn  vrefn_s 0 0.5
rrefn  vrefn_s vrefn 20
vinp   vinp_s  0 dc 0.9 ac 1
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

* thermometer code at mid-scale: halves 1 to 3 of side p on vrefp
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
* held at its input plus the boost through 1 GH, open above a few hertz.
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
* dc paths
* --------------------------------------------------------------------------
* The summing nodes and the CMFB control node hold charge only, so their
* dc levels come from servos through 1 GH. An ideal inductor makes no
* noise, where a resistor in its place would add its own.
ep   dcp 0 vol='0.5 - 0.5*v(outp,outn)'
en   dcn 0 vol='0.5 + 0.5*v(outp,outn)'
lp   dcp sumn 1G
ln   dcn sump 1G

ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G

.control
* .noise estimate of v(outp,outn) at mid-scale in the slew state (boost
* high) and the settle state (boost low). The top code gives the same
* figures within 0.2% at tt and ss_hot, so it is not run.
let vdd_level = @vdd[dc]
let decade = 40
let noise_out = vector(2)
let first_share = vector(2)
let last_share = vector(2)
foreach state 1 0
  set contributions = noise_contributions_settle.txt
  if $state = 1
    set contributions = noise_contributions_slew.txt
  end
  alter @vbst[dc] = $state*$&vdd_level

  * vinp is named only because .noise wants an input source. Its switches
  * are open in amplify, so ngspice's input noise means nothing here.
  noise v(outp,outn) vinp dec $&decade 1k 10g 1
  print all > $contributions
  let noise_out[1 - $state] = onoise_total

  * share of the noise power in the first and the last decade
  setplot previous
  let power = onoise_spectrum^2
  let total = integ(power)
  let last = length(total) - 1
  let first_share[1 - $state] = total[decade]/total[last]
  let last_share[1 - $state] = (total[last] - total[last - decade])/total[last]
  setplot next
end

* .noise estimates in uV rms at the output, amp_figures.py divides them by
* the drawn gain
let noise_out_slew_uv = 1e6*noise_out[0]
let noise_out_settle_uv = 1e6*noise_out[1]
let noise_first_decade_pct = 100*vecmax(first_share)
let noise_last_decade_pct = 100*vecmax(last_share)
print noise_out_slew_uv noise_out_settle_uv
print noise_first_decade_pct noise_last_decade_pct
.endc
.end
