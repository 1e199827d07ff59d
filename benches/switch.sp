switch: on-resistance of the mid-rail switches over 0.5 to 1.3 V
* ==========================================================================
* switch.sp             bootswitch and tgate on-resistance sweeps
* ==========================================================================
.include adc_fixture.spice

* --------------------------------------------------------------------------
* supply and clocks
* --------------------------------------------------------------------------
* clk is high from 10 ns to 60 ns of each 100 ns period.
vsup   vsup_src 0 {vdd}
rsup   vsup_src vdd 0.5
vck    ck_src  0 pulse({vdd} 0 10n 0.2n 0.2n 49.8n 100n)
vckb   ckb_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rck    ck_src  ck_in  50
rckb   ckb_src ckb_in 50
xdck   ck_in  0 0 vdd vdd clk   sky130_fd_sc_hd__inv_4
xdckb  ckb_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_4

* --------------------------------------------------------------------------
* terminal level, 0.5 to 1.3 V in 50 mV steps
* --------------------------------------------------------------------------
* Level k holds from 80 ns of period k-1 to 80 ns of period k and is read
* 45 ns into its on phase. The far terminal sits 20 mV lower behind 1 kohm.
vlev  lev 0 pwl(0 0.5 80n 0.5 81n 0.55 180n 0.55 181n 0.6 280n 0.6 281n 0.65 380n 0.65 381n 0.7
+               480n 0.7 481n 0.75 580n 0.75 581n 0.8 680n 0.8 681n 0.85 780n 0.85 781n 0.9
+               880n 0.9 881n 0.95 980n 0.95 981n 1.0 1080n 1.0 1081n 1.05 1180n 1.05 1181n 1.1
+               1280n 1.1 1281n 1.15 1380n 1.15 1381n 1.2 1480n 1.2 1481n 1.25 1580n 1.25 1581n 1.3)
vdrop lev far 0.02

* --------------------------------------------------------------------------
* bootstrapped switch, unit size
* --------------------------------------------------------------------------
rbi   lev  bin  50
rbo   far  bout 1k
xboot vdd 0 bin bout clk clk_b bootswitch
cbo   bout 0 20f

* --------------------------------------------------------------------------
* transmission gate, unit size, as it selects a ladder tap
* --------------------------------------------------------------------------
rti   lev  tin  50
rto   far  tout 1k
xtg   vdd 0 tin tout clk clk_b tgate
cto   tout 0 20f

.control
save v(bin) v(bout) v(tin) v(tout) v(far) v(vdd)
+ v(xboot.gate) v(xboot.top) v(xboot.bot) v(xboot.ng) v(xboot.x)
tran 1n 1700n

* on-resistance at each level, averaged over 2 ns
let rboot = vector(17)
let rtg   = vector(17)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let w = (time gt (100n*$k + 54n))*(time lt (100n*$k + 56n))
  let n = mean(w)
  let ib = mean((v(bout) - v(far))*w)/n/1k
  let it = mean((v(tout) - v(far))*w)/n/1k
  let rboot[$k] = mean((v(bin) - v(bout))*w)/n/ib
  let rtg[$k]   = mean((v(tin) - v(tout))*w)/n/it
end
let ron_boot   = vecmax(rboot)
let boot_span  = vecmax(rboot) - vecmin(rboot)
let ron_tgate  = vecmax(rtg)

* Largest voltage by which the gate or top plate stands above another
* terminal of its devices while either is boosted past vdd + 0.1 V. Outside
* those times every node is between the rails.
let late  = (time gt 100n)*((v(xboot.gate) gt v(vdd) + 0.1) + (v(xboot.top) gt v(vdd) + 0.1) gt 0)
let pairs = vector(10)
let pairs[0] = vecmax((v(xboot.gate) - v(xboot.bot))*late)
let pairs[1] = vecmax((v(xboot.gate) - v(bin))*late)
let pairs[2] = vecmax((v(xboot.gate) - v(bout))*late)
let pairs[3] = vecmax((v(xboot.gate) - v(xboot.ng))*late)
let pairs[4] = vecmax((v(xboot.gate) - v(xboot.x))*late)
let pairs[5] = vecmax((v(xboot.gate) - v(vdd))*late)
let pairs[6] = vecmax((v(xboot.top) - v(xboot.bot))*late)
let pairs[7] = vecmax((v(xboot.top) - v(xboot.ng))*late)
let pairs[8] = vecmax((v(xboot.top) - v(xboot.gate))*late)
let pairs[9] = vecmax((v(xboot.top) - v(vdd))*late)
let stress = vecmax(pairs)/vecmax(v(vdd))

echo "ron_boot_ohm = $&ron_boot"
echo "ron_boot_span_ohm = $&boot_span"
echo "ron_tgate_ohm = $&ron_tgate"
echo "boot_stress_ratio = $&stress"
.endc
.end
