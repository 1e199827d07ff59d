* ==========================================================================
* mdac.spice            flip-around 2.5-bit MDAC, both sides
* ==========================================================================
* Each 250 fF unit is drawn as two 125 fF halves. The three DAC units give
* six halves, and half j goes to vrefp in phi2 when comparator j is high and
* to vrefn when it is low (the other side the reverse), so the zero level of
* a unit needs no mid-rail switch.
.subckt mdac vdd vss vinp vinn vrefp vrefn sump sumn outp outn
+ phi1 phi1d phi1d_b phi2 phi2_b
+ php1 php2 php3 php4 php5 php6 plp1 plp2 plp3 plp4 plp5 plp6
+ phn1 phn2 phn3 phn4 phn5 phn6 pln1 pln2 pln3 pln4 pln5 pln6

* ------------------------------------------------------------------------
* side p
* ------------------------------------------------------------------------

* feedback unit, two halves on one bottom plate
xcfap  sump bfp sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9   $ 125 fF half, kT/C and 0.04% matching
xcfbp  sump bfp sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xsifp  vdd vss vinp bfp phi1d phi1d_b bootswitch m=2       $ input, twice a half
xsffp  vdd vss outp bfp phi2 phi2_b bootswitch m=4         $ flip, in the feedback path

* DAC halves
xcd1p  sump bd1p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd2p  sump bd2p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd3p  sump bd3p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd4p  sump bd4p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd5p  sump bd5p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd6p  sump bd6p sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xsi1p  vdd vss vinp bd1p phi1d phi1d_b bootswitch
xsi2p  vdd vss vinp bd2p phi1d phi1d_b bootswitch
xsi3p  vdd vss vinp bd3p phi1d phi1d_b bootswitch
xsi4p  vdd vss vinp bd4p phi1d phi1d_b bootswitch
xsi5p  vdd vss vinp bd5p phi1d phi1d_b bootswitch
xsi6p  vdd vss vinp bd6p phi1d phi1d_b bootswitch
xmh1p    bd1p php1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.3 ns into 125 fF
xmh2p    bd2p php2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh3p    bd3p php3 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4p    bd4p php4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh5p    bd5p php5 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh6p    bd6p php6 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1p    bd1p plp1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2p    bd2p plp2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3p    bd3p plp3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4p    bd4p plp4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5p    bd5p plp5 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6p    bd6p plp6 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-plate reset, opens first
xmrp     sump phi1 vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 90 ohm, so the tracking current of 1.1 pF lags the sample by 0.1 ns only

* wire loads and bottom-plate parasitics until drawn
cwsp   sump vss 20f
cbfp   bfp vss 12.5f
cbd1p  bd1p vss 6.25f
cbd2p  bd2p vss 6.25f
cbd3p  bd3p vss 6.25f
cbd4p  bd4p vss 6.25f
cbd5p  bd5p vss 6.25f
cbd6p  bd6p vss 6.25f

* ------------------------------------------------------------------------
* side n
* ------------------------------------------------------------------------

* feedback unit, two halves on one bottom plate
xcfan  sumn bfn sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9   $ 125 fF half, kT/C and 0.04% matching
xcfbn  sumn bfn sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xsifn  vdd vss vinn bfn phi1d phi1d_b bootswitch m=2       $ input, twice a half
xsffn  vdd vss outn bfn phi2 phi2_b bootswitch m=4         $ flip, in the feedback path

* DAC halves
xcd1n  sumn bd1n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd2n  sumn bd2n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd3n  sumn bd3n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd4n  sumn bd4n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd5n  sumn bd5n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcd6n  sumn bd6n sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xsi1n  vdd vss vinn bd1n phi1d phi1d_b bootswitch
xsi2n  vdd vss vinn bd2n phi1d phi1d_b bootswitch
xsi3n  vdd vss vinn bd3n phi1d phi1d_b bootswitch
xsi4n  vdd vss vinn bd4n phi1d phi1d_b bootswitch
xsi5n  vdd vss vinn bd5n phi1d phi1d_b bootswitch
xsi6n  vdd vss vinn bd6n phi1d phi1d_b bootswitch
xmh1n    bd1n phn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 0.3 ns into 125 fF
xmh2n    bd2n phn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh3n    bd3n phn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh4n    bd4n phn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh5n    bd5n phn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh6n    bd6n phn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1n    bd1n pln1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2n    bd2n pln2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3n    bd3n pln3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4n    bd4n pln4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5n    bd5n pln5 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6n    bd6n pln6 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* top-plate reset, opens first
xmrn     sumn phi1 vrefn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 90 ohm, so the tracking current of 1.1 pF lags the sample by 0.1 ns only

* wire loads and bottom-plate parasitics until drawn
cwsn   sumn vss 20f
cbfn   bfn vss 12.5f
cbd1n  bd1n vss 6.25f
cbd2n  bd2n vss 6.25f
cbd3n  bd3n vss 6.25f
cbd4n  bd4n vss 6.25f
cbd5n  bd5n vss 6.25f
cbd6n  bd6n vss 6.25f

* block nets
cwvinp    vinp vss 10f
cwvinn    vinn vss 10f
cwvrefp   vrefp vss 10f
cwvrefn   vrefn vss 10f
.ends mdac
