* ==========================================================================
* mdac.spice            flip-around 2.5-bit MDAC, both sides
* ==========================================================================
* Each 250 fF unit is drawn as two 125 fF halves. The three DAC units give
* six halves, and half j goes to vrefp in phi2 when comparator j is high and
* to vrefn when it is low (the other side the reverse), so the zero level of
* a unit needs no mid-rail switch. The halves, their DAC switches and the
* top-plate resets are the leaf mdac_array; the bootswitches sit here.
.subckt mdac vdd vss vinp vinn vrefp vrefn sump sumn outp outn
+ phi1 phi1d phi1d_b phi2 phi2_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6

* capacitor array, DAC switches and top-plate resets
xarray vdd vss sump sumn outp outn vrefp vrefn phi1 bfp bfn
+ bd1p bd2p bd3p bd4p bd5p bd6p bd1n bd2n bd3n bd4n bd5n bd6n
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6 mdac_array

* Parallel switches are separate instances, as they are drawn. A multiplier
* on an instance of an extracted cell scales its wiring capacitors but not
* its kit devices, which left the flip switch weaker than one switch.

* ------------------------------------------------------------------------
* side p
* ------------------------------------------------------------------------
xsifp1 vdd vss vinp bfp phi1d phi1d_b bootswitch           $ input, two switches for two halves
xsifp2 vdd vss vinp bfp phi1d phi1d_b bootswitch
xsffp1 vdd vss outp bfp phi2 phi2_b bootswitch             $ flip, four switches in the feedback path
xsffp2 vdd vss outp bfp phi2 phi2_b bootswitch
xsffp3 vdd vss outp bfp phi2 phi2_b bootswitch
xsffp4 vdd vss outp bfp phi2 phi2_b bootswitch
xsi1p  vdd vss vinp bd1p phi1d phi1d_b bootswitch
xsi2p  vdd vss vinp bd2p phi1d phi1d_b bootswitch
xsi3p  vdd vss vinp bd3p phi1d phi1d_b bootswitch
xsi4p  vdd vss vinp bd4p phi1d phi1d_b bootswitch
xsi5p  vdd vss vinp bd5p phi1d phi1d_b bootswitch
xsi6p  vdd vss vinp bd6p phi1d phi1d_b bootswitch

* ------------------------------------------------------------------------
* side n
* ------------------------------------------------------------------------
xsifn1 vdd vss vinn bfn phi1d phi1d_b bootswitch           $ input, two switches for two halves
xsifn2 vdd vss vinn bfn phi1d phi1d_b bootswitch
xsffn1 vdd vss outn bfn phi2 phi2_b bootswitch             $ flip, four switches in the feedback path
xsffn2 vdd vss outn bfn phi2 phi2_b bootswitch
xsffn3 vdd vss outn bfn phi2 phi2_b bootswitch
xsffn4 vdd vss outn bfn phi2 phi2_b bootswitch
xsi1n  vdd vss vinn bd1n phi1d phi1d_b bootswitch
xsi2n  vdd vss vinn bd2n phi1d phi1d_b bootswitch
xsi3n  vdd vss vinn bd3n phi1d phi1d_b bootswitch
xsi4n  vdd vss vinn bd4n phi1d phi1d_b bootswitch
xsi5n  vdd vss vinn bd5n phi1d phi1d_b bootswitch
xsi6n  vdd vss vinn bd6n phi1d phi1d_b bootswitch

* ------------------------------------------------------------------------
* wire loads from layout/floorplan.tcl
* ------------------------------------------------------------------------
* Half-perimeter of each net's pins in the floorplan times the kit's
* capacitance per length of an isolated wire of its metal (metal2 0.0466,
* metal3 0.0437, metal4 0.0467 fF/um). Bottom plates run on metal2, the
* outputs on metal4, inputs and clocks on metal3.
cwbd1p    bd1p     vss   1.50f
cwbd2p    bd2p     vss   2.28f
cwbd3p    bd3p     vss   5.11f
cwbd4p    bd4p     vss   2.83f
cwbd5p    bd5p     vss   2.11f
cwbd6p    bd6p     vss   2.88f
cwbfp     bfp      vss   7.79f
cwbd1n    bd1n     vss   0.74f
cwbd2n    bd2n     vss   3.29f
cwbd3n    bd3n     vss   4.34f
cwbd4n    bd4n     vss   3.60f
cwbd5n    bd5n     vss   1.35f
cwbd6n    bd6n     vss   3.65f
cwbfn     bfn      vss   8.87f
cwoutp    outp     vss   8.54f                             $ array to the flip switches
cwoutn    outn     vss   6.95f
cwphi1d   phi1d    vss   6.18f
cwphi1db  phi1d_b  vss   6.18f
cwphi2    phi2     vss   4.51f
cwphi2b   phi2_b   vss   4.51f

* The corridor to the amplifier keeps the array's pitch, so each summing wire
* has vss on both sides and no clock within 3.6 um, where the kit's coupling
* ends. What is left is the crossing of each summing wire over the
* amplifier's two output tracks.
ccspop    sump     outp  0.022f
ccspon    sump     outn  0.022f
ccsnop    sumn     outp  0.022f
ccsnon    sumn     outn  0.022f

* block nets without a floorplan source
cwvrefp   vrefp    vss   10f
cwvrefn   vrefn    vss   10f
.ends mdac
