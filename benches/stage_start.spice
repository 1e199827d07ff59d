* ==========================================================================
* stage_start.spice     common-mode loop started at its settled charge
* ==========================================================================
* The CMFB control node holds only charge, so the operating point would
* leave it anywhere and the loop would spend ten periods settling. This
* servo sets it where the outputs sit at vcm, and through 1 GH it carries
* no current in the transient. The startup bench leaves it out.
lcmfb xdut.xcore.xamp.ctrl cmfb_start 1G
bcmfb cmfb_start 0 v = v(xdut.xcore.xamp.vcmref) + (v(vresp)+v(vresn))/2 - v(vcm)
