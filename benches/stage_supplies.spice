* ==========================================================================
* stage_supplies.spice  steady supplies, references and clocks
* ==========================================================================

* supply
vdd   vdd_s 0 {vdd}
rvdd  vdd_s vdd 0.5

* references and common mode, 20 ohm each
vrefp     vrefp_s     0 1.3
rrefp     vrefp_s     vrefp     20
vrefn     vrefn_s     0 0.5
rrefn     vrefn_s     vrefn     20
vrefpa    vrefpa_s    0 1.3
rrefpa    vrefpa_s    vrefp_adc 20
vrefna    vrefna_s    0 0.5
rrefna    vrefna_s    vrefn_adc 20
vcm       vcm_s       0 0.9
rcm       vcm_s       vcm       20

* master bias, 10 uA sunk by the stage
ibias vdd_s ibias 10u

* clocks, 100 ns period, 2.5 ns gaps, 0.2 ns edges, 50 ohm
* phi1 is high at the operating point, so the stage starts in its reset.
vphi1 phi1_s 0 pulse({vdd} 0 50n   0.2n 0.2n 49.8n 100n)
rphi1 phi1_s phi1 50
vphi2 phi2_s 0 pulse(0 {vdd} 52.5n 0.2n 0.2n 44.8n 100n)
rphi2 phi2_s phi2 50

