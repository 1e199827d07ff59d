* ==========================================================================
* load.spice            next pipeline stage seen by the residue
* ==========================================================================
* Each side samples on 0.5 pF through a transmission gate in phi2 and
* drives 0.1 pF of the next sub-ADC. The sampled charge is dumped in phi1,
* as the next stage's flip-around does, so every phi2 starts from vcm.
.subckt next_stage_load vdd vss inp inn vcm phi1 phi2 phi2_b

* sampling gates, low-threshold so they conduct at mid-rail when slow and cold
xgnp inp phi2   smp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=10.58 ps=15.87
xgpp inp phi2_b smp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=3.48 pd=18.58 ps=27.87
xgnn inn phi2   smn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=10.58 ps=15.87
xgpn inn phi2_b smn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=3.48 pd=18.58 ps=27.87

* sampling capacitors, 0.5 pF
xcsp smp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn smn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* reset to vcm in phi1
xrsp smp phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsn smn phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* next sub-ADC, 0.1 pF
xcap inp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcan inn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* wire loads
cwsp smp vss 10f
cwsn smn vss 10f
.ends
