bias_edges: timing of the first-stage bias at the boost edges
* ==========================================================================
* bias_edges.sp         vbp1 against vbn1 at each boost edge
* ==========================================================================
.include ../spice/amplifier.spice
.include load.spice
.include amp_fixture.spice
.include amp_network.spice

.param boost_level = 0
.param hsm_level   = 1

xdut vdd 0 inp inn outp outn vcm ibias vbn boost hsm phi1 phi1_b phi2 phi2_b amplifier
vip  inp sumn 0
vin  inn sump 0

* The summing nodes have no dc path of their own, so the operating point
* takes them from this servo through 1 GH, open over the 80 ns run:
* balanced outputs, inputs at 0.5 V.
ep   dcp 0 vol='0.5 - 0.5*v(outp,outn)'
en   dcn 0 vol='0.5 + 0.5*v(outp,outn)'
lp   dcp inp 1G
ln   dcn inn 1G

* control node from the same servo as the ac benches, through 1 GH, so it
* holds its level over the 100 ns run
ecm  dcc 0 vol='v(xdut.vcmref) + 0.5*(v(outp) + v(outn)) - v(vcm)'
lcm  dcc xdut.ctrl 1G

.control
let vdd_level = @vdd[dc]
alter @vbst[pulse] = [ 0 $&vdd_level 20n 0.2n 0.2n 20n 200n ]
tran 20p 80n

* settled levels before, during and after the pulse
meas tran p_lo find v(xdut.vbp1) at=38n
meas tran p_hi find v(xdut.vbp1) at=19n
meas tran n_lo find v(xdut.vbn1) at=19n
meas tran n_hi find v(xdut.vbn1) at=38n
let p_mid = (p_lo + p_hi)/2
let n_mid = (n_lo + n_hi)/2
meas tran tp_on  when v(xdut.vbp1)=p_mid fall=1 td=19n
meas tran tn_on  when v(xdut.vbn1)=n_mid rise=1 td=19n
meas tran tp_off when v(xdut.vbp1)=p_mid rise=1 td=39n
meas tran tn_off when v(xdut.vbn1)=n_mid fall=1 td=39n

* delay of each node's half swing after the boost edge at the pin, and
* the lag of vbn1 behind vbp1
let vbp1_on_ns  = (tp_on - 20.1n)*1e9
let vbn1_on_ns  = (tn_on - 20.1n)*1e9
let vbp1_off_ns = (tp_off - 40.3n)*1e9
let vbn1_off_ns = (tn_off - 40.3n)*1e9
let lag_on_ns   = (tn_on - tp_on)*1e9
let lag_off_ns  = (tn_off - tp_off)*1e9
print vbp1_on_ns vbn1_on_ns vbp1_off_ns vbn1_off_ns lag_on_ns lag_off_ns
.endc
.end
