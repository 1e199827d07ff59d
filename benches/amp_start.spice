* ==========================================================================
* amp_start.spice       operating-point start of the amplifier xdut
* ==========================================================================
* With the drawn cells some operating points at ff_cold stall, or fall back
* to a transient one, without a start near the balanced levels.
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.ctrl)=0.6 v(inp)=0.5 v(inn)=0.5
.nodeset v(xdut.xcore.xp)=0.8 v(xdut.xcore.xn)=0.8 v(xdut.xcore.fp)=0.35 v(xdut.xcore.fn)=0.35
.nodeset v(xdut.xcore.tail)=1.05 v(xdut.xcore.ctail)=1
.nodeset v(xdut.vcp)=0.55 v(xdut.vcn)=1.15 v(xdut.vbp1)=0.58 v(xdut.vbn1)=0.8 v(xdut.vbp2)=0.6
