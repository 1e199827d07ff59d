openloop: open-loop gain of the amplifier at three output levels
* ==========================================================================
* openloop.sp           differential dc gain with the next stage as load
* ==========================================================================
.include ../spice/amplifier.spice
.include load.spice
.include amp_fixture.spice

.param boost_level = 0
.param hsm_level   = 1

.include amp_openloop.spice

.control
* settle state (boost low, hsm high), nominal bias (hsm low) and slew
* state (boost high, hsm high), each at outputs balanced, 1.3/0.5 V and
* 0.5/1.3 V
foreach level 0 0.8 -0.8
  alter vod dc = $level
  ac lin 1 1 1
end
alter @vhsm[dc] = 0
foreach level 0 0.8 -0.8
  alter vod dc = $level
  ac lin 1 1 1
end
let vdd_level = @vdd[dc]
alter @vhsm[dc] = $&vdd_level
alter @vbst[dc] = $&vdd_level
foreach level 0 0.8 -0.8
  alter vod dc = $level
  ac lin 1 1 1
end

* supply of the amplifier in each state, balanced, bias current included:
* slew first, as the gain runs leave it, then nominal and settle
alter vod dc = 0
op
let supply_slew_ua = -@vdd[i]*1e6
print supply_slew_ua
alter @vhsm[dc] = 0
alter @vbst[dc] = 0
op
let supply_nominal_ua = -@vdd[i]*1e6
print supply_nominal_ua
let vdd_now = @vdd[dc]
alter @vhsm[dc] = $&vdd_now
op
let supply_settle_ua = -@vdd[i]*1e6
print supply_settle_ua

* output slew for the model: the input steps up, then down, with boost low
* (settle state, slew_0_*.dat) and high (slew state, slew_1_*.dat)
alter vod dc = 0
set wr_singlescale
set wr_vecnames
foreach boost 0 1
  let level = $boost * @vdd[dc]
  alter @vbst[dc] = $&level
  foreach sign 1 -1
    let stepp = $sign * 0.2
    let stepn = -stepp
    alter @vacp[pwl] = [ 0 0 2n 0 2.02n $&stepp ]
    alter @vacn[pwl] = [ 0 0 2n 0 2.02n $&stepn ]
    tran 0.02n 10n
    let vo = v(outp) - v(outn)
    wrdata slew_{$boost}_{$sign}.dat vo
  end
end

* each gain by state and output level; amp_figures.py takes the least
let gain_settle_bal_db  = db((ac1.v(outp) - ac1.v(outn))/(ac1.v(inp) - ac1.v(inn)))
let gain_settle_pos_db  = db((ac2.v(outp) - ac2.v(outn))/(ac2.v(inp) - ac2.v(inn)))
let gain_settle_neg_db  = db((ac3.v(outp) - ac3.v(outn))/(ac3.v(inp) - ac3.v(inn)))
let gain_nominal_bal_db = db((ac4.v(outp) - ac4.v(outn))/(ac4.v(inp) - ac4.v(inn)))
let gain_nominal_pos_db = db((ac5.v(outp) - ac5.v(outn))/(ac5.v(inp) - ac5.v(inn)))
let gain_nominal_neg_db = db((ac6.v(outp) - ac6.v(outn))/(ac6.v(inp) - ac6.v(inn)))
let gain_slew_bal_db    = db((ac7.v(outp) - ac7.v(outn))/(ac7.v(inp) - ac7.v(inn)))
let gain_slew_pos_db    = db((ac8.v(outp) - ac8.v(outn))/(ac8.v(inp) - ac8.v(inn)))
let gain_slew_neg_db    = db((ac9.v(outp) - ac9.v(outn))/(ac9.v(inp) - ac9.v(inn)))
print gain_settle_bal_db gain_settle_pos_db gain_settle_neg_db
print gain_nominal_bal_db gain_nominal_pos_db gain_nominal_neg_db
print gain_slew_bal_db gain_slew_pos_db gain_slew_neg_db
.endc
.end
