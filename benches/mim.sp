mim: capacitance of one MDAC capacitor half at the corner
* ==========================================================================
* mim.sp                MIM half capacitance for the model's kT/C
* ==========================================================================
* The model bench sets the side from the MDAC netlist.
.param side = 7.9

xhalf top 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
vtop  top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let half_ff = mag(i(vtop))/(2*pi*1e6)*1e15
print half_ff
.endc
.end
