v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: switched-capacitor common-mode feedback, refresh in phi1} -380 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 0 0 0 {name=p6 lab=vcmref}
C {opin.sym} -300 40 0 0 {name=p7 lab=ctrl}
C {ipin.sym} -300 80 0 0 {name=p8 lab=phi1}
C {ipin.sym} -300 120 0 0 {name=p9 lab=phi1_b}
C {ipin.sym} -300 160 0 0 {name=p10 lab=phi2}
C {ipin.sym} -300 200 0 0 {name=p11 lab=phi2_b}
T {hold capacitors} -40 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -200 0 0 {name=CHP model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -230 0 1 {name=l_chp_c0 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 40 -170 0 1 {name=l_chp_c1 sig_type=std_logic lab=outp}
T {100 fF hold, part of the 1 pF load} 180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 0 0 {name=CHN model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 1 {name=l_chn_c0 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 40 30 0 1 {name=l_chn_c1 sig_type=std_logic lab=outn}
T {refresh capacitors} 600 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -200 0 0 {name=CRP model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -230 0 1 {name=l_crp_c0 sig_type=std_logic lab=rcp}
C {lab_pin.sym} 680 -170 0 1 {name=l_crp_c1 sig_type=std_logic lab=rop}
T {100 fF refresh: the error halves each period} 820 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CRN model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l_crn_c0 sig_type=std_logic lab=rcn}
C {lab_pin.sym} 680 30 0 1 {name=l_crn_c1 sig_type=std_logic lab=ron}
T {refresh in phi1} 1240 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -200 0 0 {name=M1OP_N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l_m1op_n_D sig_type=std_logic lab=rop}
C {lab_pin.sym} 1300 -200 0 0 {name=l_m1op_n_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1340 -170 0 1 {name=l_m1op_n_S sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 -200 0 1 {name=l_m1op_n_B sig_type=std_logic lab=vss}
T {lvt tgates, 11 kohm at ss_cold and 0.9 V} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=M1OP_P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l_m1op_p_S sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 0 0 0 {name=l_m1op_p_G sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1340 30 0 1 {name=l_m1op_p_D sig_type=std_logic lab=rop}
C {lab_pin.sym} 1340 0 0 1 {name=l_m1op_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 200 0 0 {name=M1ON_N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l_m1on_n_D sig_type=std_logic lab=ron}
C {lab_pin.sym} 1300 200 0 0 {name=l_m1on_n_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1340 230 0 1 {name=l_m1on_n_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 1340 200 0 1 {name=l_m1on_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 400 0 0 {name=M1ON_P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l_m1on_p_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 400 0 0 {name=l_m1on_p_G sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 1340 430 0 1 {name=l_m1on_p_D sig_type=std_logic lab=ron}
C {lab_pin.sym} 1340 400 0 1 {name=l_m1on_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 600 0 0 {name=M1CP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l_m1cp_D sig_type=std_logic lab=rcp}
C {lab_pin.sym} 1300 600 0 0 {name=l_m1cp_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1340 630 0 1 {name=l_m1cp_S sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1340 600 0 1 {name=l_m1cp_B sig_type=std_logic lab=vss}
T {control side near 0.6 V, nmos alone} 1460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 800 0 0 {name=M1CN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l_m1cn_D sig_type=std_logic lab=rcn}
C {lab_pin.sym} 1300 800 0 0 {name=l_m1cn_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1340 830 0 1 {name=l_m1cn_S sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1340 800 0 1 {name=l_m1cn_B sig_type=std_logic lab=vss}
T {charge in phi2} 1880 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 -200 0 0 {name=M2OP_N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -230 0 1 {name=l_m2op_n_D sig_type=std_logic lab=rop}
C {lab_pin.sym} 1940 -200 0 0 {name=l_m2op_n_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1980 -170 0 1 {name=l_m2op_n_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 -200 0 1 {name=l_m2op_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 0 0 0 {name=M2OP_P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_m2op_p_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 0 0 0 {name=l_m2op_p_G sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1980 30 0 1 {name=l_m2op_p_D sig_type=std_logic lab=rop}
C {lab_pin.sym} 1980 0 0 1 {name=l_m2op_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 200 0 0 {name=M2ON_N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l_m2on_n_D sig_type=std_logic lab=ron}
C {lab_pin.sym} 1940 200 0 0 {name=l_m2on_n_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1980 230 0 1 {name=l_m2on_n_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 200 0 1 {name=l_m2on_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 400 0 0 {name=M2ON_P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l_m2on_p_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 400 0 0 {name=l_m2on_p_G sig_type=std_logic lab=phi2_b}
C {lab_pin.sym} 1980 430 0 1 {name=l_m2on_p_D sig_type=std_logic lab=ron}
C {lab_pin.sym} 1980 400 0 1 {name=l_m2on_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 600 0 0 {name=M2CP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 570 0 1 {name=l_m2cp_D sig_type=std_logic lab=rcp}
C {lab_pin.sym} 1940 600 0 0 {name=l_m2cp_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1980 630 0 1 {name=l_m2cp_S sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1980 600 0 1 {name=l_m2cp_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1960 800 0 0 {name=M2CN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 770 0 1 {name=l_m2cn_D sig_type=std_logic lab=rcn}
C {lab_pin.sym} 1940 800 0 0 {name=l_m2cn_G sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1980 830 0 1 {name=l_m2cn_S sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1980 800 0 1 {name=l_m2cn_B sig_type=std_logic lab=vss}
