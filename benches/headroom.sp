headroom: output swing at which the open-loop gain falls to 74 dB
* ==========================================================================
* headroom.sp           per-side output swing limit of the amplifier
* ==========================================================================
.include ../spice/amplifier.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 0
.param hsm_level   = 1

xdut vdd 0 inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* differential output held at v(vod) through 1 GH, inputs at 0.5 V common mode
vod  vod 0 0
ep   dcp 0 vol='0.5 - 0.5*(v(outp,outn) - v(vod))'
en   dcn 0 vol='0.5 + 0.5*(v(outp,outn) - v(vod))'
lp   dcp inp 1G
ln   dcn inn 1G

* test signal through 1 F
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cacp acp inp 1
cacn acn inn 1

* CMFB control servo, as in openloop.sp
ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G
.include amp_start.spice

.control
* Gain against the per-side swing in the settle and slew states, one line
* "headroom STATE SWING GAIN" a point. amp_figures.py finds where the gain
* first falls below 74 dB.
let vdd_level = @vdd[dc]
let swings = vector(13)*0.05 + 0.3
foreach state 0 1
  set name = settle
  if $state = 1
    alter @vbst[dc] = $&vdd_level
    set name = slew
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let level = 2*swings[$k]
    alter vod dc = $&level
    ac lin 1 1 1
    let swing = swings[$k]
    let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
    echo headroom $name $&swing $&gain
  end
end
.endc
.end
