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
* Gain against the per-side swing, settle state then slew state. The swing
* limit is where the gain first falls below 74 dB, interpolated in dB.
let vdd_level = @vdd[dc]
let swings = vector(13)*0.05 + 0.3
let limits = vector(2)
foreach state 0 1
  alter @vbst[dc] = $state*$&vdd_level
  let gains = vector(13)
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
    let level = 2*swings[$k]
    alter vod dc = $&level
    ac lin 1 1 1
    let gains[$k] = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  end
  print swings gains
  let limit = swings[12]
  let found = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let j = $k - 1
    if found = 0
      if gains[$k] < 74
        let limit = swings[j] + (swings[$k] - swings[j])*(gains[j] - 74)/(gains[j] - gains[$k])
        let found = 1
      end
    end
  end
  let limits[$state] = limit
end
let swing_limit_settle_mv = 1000*limits[0]
let swing_limit_slew_mv = 1000*limits[1]
print swing_limit_settle_mv swing_limit_slew_mv
.endc
.end
