* ==========================================================================
* stage_record.spice    table of the stage nets for residue.py
* ==========================================================================
* Included after the deck's own .control block, which sets the variable
* table to the file name and runs the transient.
.control
let vin       = v(vinp)-v(vinn)
let vres      = v(vresp)-v(vresn)
let vcmo      = (v(vresp)+v(vresn))/2
let vref      = v(vrefp_s)-v(vrefn_s)
let vsupply   = v(vdd)
let vsupply_s = v(vdd_s)
let d1 = v(dout1)
let d2 = v(dout2)
let d3 = v(dout3)
let d4 = v(dout4)
let d5 = v(dout5)
let d6 = v(dout6)
let ivdd    = i(vdd)
let ivrefp  = i(vrefp)
let ivrefn  = i(vrefn)
let ivrefpa = i(vrefpa)
let ivrefna = i(vrefna)
let ivcm    = i(vcm)
let vrefp_s  = v(vrefp_s)
let vrefn_s  = v(vrefn_s)
let vrefpa_s = v(vrefpa_s)
let vrefna_s = v(vrefna_s)
let vcm_s    = v(vcm_s)
set wr_vecnames
set wr_singlescale
wrdata $table vin vres vcmo vref vsupply vsupply_s d1 d2 d3 d4 d5 d6 ivdd ivrefp ivrefn ivrefpa ivrefna ivcm vrefp_s vrefn_s vrefpa_s vrefna_s vcm_s
.endc
