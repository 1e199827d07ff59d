v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amplifier: two-stage fully differential amplifier with its boost bias and cmfb} -380 -620 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=ibias}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vbn}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=boost}
C {ipin.sym} -400 0 0 0 {name=p11 lab=hsm}
C {ipin.sym} -400 40 0 0 {name=p12 lab=phi1}
C {ipin.sym} -400 80 0 0 {name=p13 lab=phi1_b}
C {ipin.sym} -400 120 0 0 {name=p14 lab=phi2}
C {ipin.sym} -400 160 0 0 {name=p15 lab=phi2_b}
C {xschem/boost_bias.sym} 0 -400 0 0 {name=xbias}
C {lab_pin.sym} -150 -400 0 0 {name=l_xbias_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -380 0 0 {name=l_xbias_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} -150 -360 0 0 {name=l_xbias_ibias sig_type=std_logic lab=ibias}
C {lab_pin.sym} 150 -400 0 1 {name=l_xbias_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} -150 -340 0 0 {name=l_xbias_boost sig_type=std_logic lab=boost}
C {lab_pin.sym} -150 -320 0 0 {name=l_xbias_hsm sig_type=std_logic lab=hsm}
C {lab_pin.sym} 150 -380 0 1 {name=l_xbias_vbp1 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 150 -360 0 1 {name=l_xbias_vbn1 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 150 -340 0 1 {name=l_xbias_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 150 -320 0 1 {name=l_xbias_vcn sig_type=std_logic lab=vcn}
C {lab_pin.sym} 150 -300 0 1 {name=l_xbias_vbp2 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 150 -280 0 1 {name=l_xbias_vcmref sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 150 -260 0 1 {name=l_xbias_vcma sig_type=std_logic lab=vcma}
C {xschem/amp_core.sym} 500 -400 0 0 {name=xcore}
C {lab_pin.sym} 350 -400 0 0 {name=l_xcore_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -380 0 0 {name=l_xcore_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -360 0 0 {name=l_xcore_inp sig_type=std_logic lab=inp}
C {lab_pin.sym} 350 -340 0 0 {name=l_xcore_inn sig_type=std_logic lab=inn}
C {lab_pin.sym} 650 -400 0 1 {name=l_xcore_outp sig_type=std_logic lab=outp}
C {lab_pin.sym} 650 -380 0 1 {name=l_xcore_outn sig_type=std_logic lab=outn}
C {lab_pin.sym} 350 -320 0 0 {name=l_xcore_ctrl sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 350 -300 0 0 {name=l_xcore_vbp1 sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 350 -280 0 0 {name=l_xcore_vbn1 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 350 -260 0 0 {name=l_xcore_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 350 -240 0 0 {name=l_xcore_vcn sig_type=std_logic lab=vcn}
C {lab_pin.sym} 350 -220 0 0 {name=l_xcore_vbp2 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 350 -200 0 0 {name=l_xcore_vcma sig_type=std_logic lab=vcma}
C {lab_pin.sym} 350 -180 0 0 {name=l_xcore_phi1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 350 -160 0 0 {name=l_xcore_phi1_b sig_type=std_logic lab=phi1_b}
C {xschem/cmfb.sym} 1000 -400 0 0 {name=xcmfb}
C {lab_pin.sym} 850 -400 0 0 {name=l_xcmfb_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -380 0 0 {name=l_xcmfb_vss sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -360 0 0 {name=l_xcmfb_outp sig_type=std_logic lab=outp}
C {lab_pin.sym} 850 -340 0 0 {name=l_xcmfb_outn sig_type=std_logic lab=outn}
C {lab_pin.sym} 850 -320 0 0 {name=l_xcmfb_vcm sig_type=std_logic lab=vcm}
C {lab_pin.sym} 850 -300 0 0 {name=l_xcmfb_vcmref sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1150 -400 0 1 {name=l_xcmfb_ctrl sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 850 -280 0 0 {name=l_xcmfb_phi1 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 850 -260 0 0 {name=l_xcmfb_phi1_b sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 850 -240 0 0 {name=l_xcmfb_phi2 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 850 -220 0 0 {name=l_xcmfb_phi2_b sig_type=std_logic lab=phi2_b}
