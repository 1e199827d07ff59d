headroom: output swing at which the open-loop gain falls to 74 dB
* ==========================================================================
* headroom.sp           per-side output swing limit of the amplifier
* ==========================================================================
.include ../spice/amplifier.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 0
.param hsm_level   = 1

.include amp_openloop.spice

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
