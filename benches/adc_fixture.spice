* ==========================================================================
* adc_fixture.spice     bias and decoder load of the sub-ADC benches
* ==========================================================================

* vbn as the amplifier makes it: 10 uA into a diode-connected nfet, W=2 L=1
.subckt adc_bias vdd vss vbn
ibn  vdd vbn 10u
xd   vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* decoder gates on one comparator output, an estimate until the decoder exists
.subckt adc_decoder_load vss in
cg  in vss 20f
.ends
