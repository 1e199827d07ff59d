* ==========================================================================
* amp_openloop.spice    amplifier with its output held through 1 GH
* ==========================================================================
* The deck sets vod, the differential output at dc, and drives the inputs
* in antiphase through vacp and vacn.

xdut vdd 0 inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier

* differential output held at v(vod) through 1 GH, inputs at 0.5 V common mode
vod  vod 0 0
ep   dcp 0 vol='0.5 - 0.5*(v(outp,outn) - v(vod))'
en   dcn 0 vol='0.5 + 0.5*(v(outp,outn) - v(vod))'
lp   dcp inp 1G
ln   dcn inn 1G

* test signal through 1 uF; in a transient, a 0.4 V differential step at
* 2 ns, which steers the input pair fully. With 1 F the transient stalled at
* its first steps when slow or fast and cold.
vacp acp 0 dc 0 ac 0.5     pwl(0 0 2n 0 2.02n  0.2)
vacn acn 0 dc 0 ac 0.5 180 pwl(0 0 2n 0 2.02n -0.2)
cacp acp inp 1u
cacn acn inn 1u

* The CMFB control node holds charge only, so its operating point comes
* from this servo. It gives the control voltage that the refresh settles
* to, and a 1 GH inductor opens it for the ac analysis.
ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G

* With the drawn cells some operating points at ff_cold stall, or fall back
* to a transient one, without a start near the balanced levels.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.ctrl)=0.6 v(inp)=0.5 v(inn)=0.5
.nodeset v(xdut.xcore.xp)=0.8 v(xdut.xcore.xn)=0.8 v(xdut.xcore.fp)=0.35 v(xdut.xcore.fn)=0.35
.nodeset v(xdut.xcore.tail)=1.05 v(xdut.xcore.ctail)=1
.nodeset v(xdut.vcp)=0.55 v(xdut.vcn)=1.15 v(xdut.vbp1)=0.58 v(xdut.vbn1)=0.8 v(xdut.vbp2)=0.6
