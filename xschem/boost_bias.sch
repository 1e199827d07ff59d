v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost_bias: one switched reference per stage, cascode and common-mode references} -380 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=ibias}
C {opin.sym} -300 -80 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=boost}
C {ipin.sym} -300 0 0 0 {name=p6 lab=hsm}
C {opin.sym} -300 40 0 0 {name=p7 lab=vbp1}
C {opin.sym} -300 80 0 0 {name=p8 lab=vbn1}
C {opin.sym} -300 120 0 0 {name=p9 lab=vcp}
C {opin.sym} -300 160 0 0 {name=p10 lab=vcn}
C {opin.sym} -300 200 0 0 {name=p11 lab=vbp2}
C {opin.sym} -300 240 0 0 {name=p12 lab=vcmref}
C {opin.sym} -300 280 0 0 {name=p13 lab=vcma}
T {bias input and vbn} -40 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 0 {name=MIB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l_mib_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -200 0 0 {name=l_mib_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 60 -170 0 1 {name=l_mib_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -200 0 1 {name=l_mib_B sig_type=std_logic lab=vss}
T {takes the 10 uA sunk at ibias} 180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=MN0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l_mn0_D sig_type=std_logic lab=pd0}
C {lab_pin.sym} 20 0 0 0 {name=l_mn0_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 60 30 0 1 {name=l_mn0_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l_mn0_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l_mp0_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_mp0_G sig_type=std_logic lab=pd0}
C {lab_pin.sym} 60 230 0 1 {name=l_mp0_D sig_type=std_logic lab=pd0}
C {lab_pin.sym} 60 200 0 1 {name=l_mp0_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 40 400 0 0 {name=MPV L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 370 0 1 {name=l_mpv_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l_mpv_G sig_type=std_logic lab=pd0}
C {lab_pin.sym} 60 430 0 1 {name=l_mpv_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 400 0 1 {name=l_mpv_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 40 600 0 0 {name=MVBN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 570 0 1 {name=l_mvbn_D sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 600 0 0 {name=l_mvbn_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 630 0 1 {name=l_mvbn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=l_mvbn_B sig_type=std_logic lab=vss}
T {vbn output diode, 10 uA} 180 580 0 0 0.2 0.2 {}
T {switched first-stage reference} 600 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=MR1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l_mr1_D sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 660 -200 0 0 {name=l_mr1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 -170 0 1 {name=l_mr1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -200 0 1 {name=l_mr1_B sig_type=std_logic lab=vss}
T {40 uA reference} 820 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MR1X L=1 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l_mr1x_D sig_type=std_logic lab=st1}
C {lab_pin.sym} 660 0 0 0 {name=l_mr1x_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 30 0 1 {name=l_mr1x_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l_mr1x_B sig_type=std_logic lab=vss}
T {30% more, always on and steered, so ibias never steps} 820 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l_msa1_D sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 660 200 0 0 {name=l_msa1_G sig_type=std_logic lab=en_slew}
C {lab_pin.sym} 700 230 0 1 {name=l_msa1_S sig_type=std_logic lab=st1}
C {lab_pin.sym} 700 200 0 1 {name=l_msa1_B sig_type=std_logic lab=vss}
T {into the reference while en_slew, else to vdd} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l_msb1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 400 0 0 {name=l_msb1_G sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 700 430 0 1 {name=l_msb1_S sig_type=std_logic lab=st1}
C {lab_pin.sym} 700 400 0 1 {name=l_msb1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MD1 L=0.5 W=10 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l_md1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 600 0 0 {name=l_md1_G sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 700 630 0 1 {name=l_md1_D sig_type=std_logic lab=r1}
C {lab_pin.sym} 700 600 0 1 {name=l_md1_B sig_type=std_logic lab=vdd}
T {vbp1 diode, 8 units of 1.25/0.5} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 800 0 0 {name=MC1 L=1 W=13.3333 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l_mc1_S sig_type=std_logic lab=r1}
C {lab_pin.sym} 660 800 0 0 {name=l_mc1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 830 0 1 {name=l_mc1_D sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 700 800 0 1 {name=l_mc1_B sig_type=std_logic lab=vdd}
T {cascode replica: Vsd of md1 equals that of the sources} 820 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1000 0 0 {name=MF1 L=0.5 W=20 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l_mf1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l_mf1_G sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 700 1030 0 1 {name=l_mf1_D sig_type=std_logic lab=r2}
C {lab_pin.sym} 700 1000 0 1 {name=l_mf1_B sig_type=std_logic lab=vdd}
T {feeds vbn1 from the same reference} 820 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1200 0 0 {name=MCF1 L=1 W=26.6667 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l_mcf1_S sig_type=std_logic lab=r2}
C {lab_pin.sym} 660 1200 0 0 {name=l_mcf1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 1230 0 1 {name=l_mcf1_D sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 700 1200 0 1 {name=l_mcf1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=MCN1 L=1 W=26.6667 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l_mcn1_D sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 1300 -200 0 0 {name=l_mcn1_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1340 -170 0 1 {name=l_mcn1_S sig_type=std_logic lab=r3}
C {lab_pin.sym} 1340 -200 0 1 {name=l_mcn1_B sig_type=std_logic lab=vss}
T {cascode replica: Vds of mdn1 equals that of the sinks} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MDN1 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l_mdn1_D sig_type=std_logic lab=r3}
C {lab_pin.sym} 1300 0 0 0 {name=l_mdn1_G sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 1340 30 0 1 {name=l_mdn1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l_mdn1_B sig_type=std_logic lab=vss}
T {vbn1 diode, twice the reference for speed} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 200 0 0 {name=RP1 W=1.41 L=17.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 170 0 1 {name=l_rp1_P sig_type=std_logic lab=vbp1r}
C {lab_pin.sym} 1320 230 0 1 {name=l_rp1_M sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 1300 200 0 0 {name=l_rp1_B sig_type=std_logic lab=vss}
T {4.3 kohm, drawn at the kit width 1.41 um with L scaled from W=1 L=12: with the core gates it delays vbp1 as much as the vbn1 mirror lags, so sinks and sources move together} 1460 180 0 0 0.2 0.2 {}
T {switched second-stage reference} 1880 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -200 0 0 {name=MR2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -230 0 1 {name=l_mr2_D sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1940 -200 0 0 {name=l_mr2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1980 -170 0 1 {name=l_mr2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 1 {name=l_mr2_B sig_type=std_logic lab=vss}
T {40 uA reference} 2100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MR2X L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_mr2x_D sig_type=std_logic lab=st2}
C {lab_pin.sym} 1940 0 0 0 {name=l_mr2x_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1980 30 0 1 {name=l_mr2x_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_mr2x_B sig_type=std_logic lab=vss}
T {20% more, steered like mr1x} 2100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 200 0 0 {name=MSA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l_msa2_D sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1940 200 0 0 {name=l_msa2_G sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 1980 230 0 1 {name=l_msa2_S sig_type=std_logic lab=st2}
C {lab_pin.sym} 1980 200 0 1 {name=l_msa2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 400 0 0 {name=MSB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l_msb2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=l_msb2_G sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 1980 430 0 1 {name=l_msb2_S sig_type=std_logic lab=st2}
C {lab_pin.sym} 1980 400 0 1 {name=l_msb2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 600 0 0 {name=MD2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 570 0 1 {name=l_md2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 600 0 0 {name=l_md2_G sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1980 630 0 1 {name=l_md2_D sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1980 600 0 1 {name=l_md2_B sig_type=std_logic lab=vdd}
T {vbp2 diode, one unit of the loads} 2100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 800 0 0 {name=RP2 W=1.41 L=20.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 770 0 1 {name=l_rp2_P sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1960 830 0 1 {name=l_rp2_M sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1940 800 0 0 {name=l_rp2_B sig_type=std_logic lab=vss}
T {4.9 kohm, drawn at the kit width 1.41 um with L scaled from W=1 L=14: with the load gates the second-stage current rises over about 3 ns after the pulse} 2100 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1000 0 0 {name=MBP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 970 0 1 {name=l_mbp2_D sig_type=std_logic lab=vbp2r}
C {lab_pin.sym} 1940 1000 0 0 {name=l_mbp2_G sig_type=std_logic lab=en_slew}
C {lab_pin.sym} 1980 1030 0 1 {name=l_mbp2_S sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1980 1000 0 1 {name=l_mbp2_B sig_type=std_logic lab=vss}
T {shorts rp2 in the slew state, so the second-stage current falls fast when the pulse starts} 2100 980 0 0 0.2 0.2 {}
T {cascode and common-mode references} 2520 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MPCN L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l_mpcn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -200 0 0 {name=l_mpcn_G sig_type=std_logic lab=pd0}
C {lab_pin.sym} 2620 -170 0 1 {name=l_mpcn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 -200 0 1 {name=l_mpcn_B sig_type=std_logic lab=vdd}
T {two units, 20 uA: vcn recovers fast from the boost edges} 2740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MDCN L=2 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l_mdcn_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2580 0 0 0 {name=l_mdcn_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2620 30 0 1 {name=l_mdcn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=l_mdcn_B sig_type=std_logic lab=vss}
T {sets the folding nodes near 0.4 V} 2740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MNCP L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l_mncp_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2580 200 0 0 {name=l_mncp_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2620 230 0 1 {name=l_mncp_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l_mncp_B sig_type=std_logic lab=vss}
T {two units, 20 uA: vcp recovers fast from the boost edges} 2740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 400 0 0 {name=MDCP L=2 W=1.1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l_mdcp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l_mdcp_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2620 430 0 1 {name=l_mdcp_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2620 400 0 1 {name=l_mdcp_B sig_type=std_logic lab=vdd}
T {sets the source Vsd near 0.35 V} 2740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=CDCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 570 0 1 {name=l_cdcp_c0 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2600 630 0 1 {name=l_cdcp_c1 sig_type=std_logic lab=vdd}
T {1 pF on vcp and on vcn, bottom plates on the rails: the cascode gates hold while their currents switch} 2740 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 800 0 0 {name=CDCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 770 0 1 {name=l_cdcn_c0 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2600 830 0 1 {name=l_cdcn_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1000 0 0 {name=MPCM L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l_mpcm_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1000 0 0 {name=l_mpcm_G sig_type=std_logic lab=pd0}
C {lab_pin.sym} 2620 1030 0 1 {name=l_mpcm_D sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2620 1000 0 1 {name=l_mpcm_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1200 0 0 {name=MDCM L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l_mdcm_D sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2580 1200 0 0 {name=l_mdcm_G sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2620 1230 0 1 {name=l_mdcm_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l_mdcm_B sig_type=std_logic lab=vss}
T {refresh reference of the cmfb} 2740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -200 0 0 {name=MPCA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3260 -230 0 1 {name=l_mpca_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -200 0 0 {name=l_mpca_G sig_type=std_logic lab=pd0}
C {lab_pin.sym} 3260 -170 0 1 {name=l_mpca_D sig_type=std_logic lab=vcma}
C {lab_pin.sym} 3260 -200 0 1 {name=l_mpca_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 0 0 0 {name=MDCA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 1 {name=l_mdca_D sig_type=std_logic lab=vcma}
C {lab_pin.sym} 3220 0 0 0 {name=l_mdca_G sig_type=std_logic lab=vcma}
C {lab_pin.sym} 3260 30 0 1 {name=l_mdca_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3260 0 0 1 {name=l_mdca_B sig_type=std_logic lab=vss}
T {steering gate bias, equal to mdcm} 3380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 200 0 0 {name=CDCM model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 170 0 1 {name=l_cdcm_c0 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 3240 230 0 1 {name=l_cdcm_c1 sig_type=std_logic lab=vss}
T {0.5 pF decoupling: refresh charge and boost edges} 3380 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 400 0 0 {name=CDCA model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 370 0 1 {name=l_cdca_c0 sig_type=std_logic lab=vcma}
C {lab_pin.sym} 3240 430 0 1 {name=l_cdca_c1 sig_type=std_logic lab=vss}
T {boost enables} 3800 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -200 0 0 {name=MIH_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -230 0 1 {name=l_mih_n_D sig_type=std_logic lab=hsm_b}
C {lab_pin.sym} 3860 -200 0 0 {name=l_mih_n_G sig_type=std_logic lab=hsm}
C {lab_pin.sym} 3900 -170 0 1 {name=l_mih_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 -200 0 1 {name=l_mih_n_B sig_type=std_logic lab=vss}
T {en_slew = boost and hsm, en_settle = hsm and not boost} 4020 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 0 0 0 {name=MIH_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 -30 0 1 {name=l_mih_p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 0 0 0 {name=l_mih_p_G sig_type=std_logic lab=hsm}
C {lab_pin.sym} 3900 30 0 1 {name=l_mih_p_D sig_type=std_logic lab=hsm_b}
C {lab_pin.sym} 3900 0 0 1 {name=l_mih_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3880 200 0 0 {name=MNA_N1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 170 0 1 {name=l_mna_n1_D sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 3860 200 0 0 {name=l_mna_n1_G sig_type=std_logic lab=boost}
C {lab_pin.sym} 3900 230 0 1 {name=l_mna_n1_S sig_type=std_logic lab=na}
C {lab_pin.sym} 3900 200 0 1 {name=l_mna_n1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3880 400 0 0 {name=MNA_N2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 370 0 1 {name=l_mna_n2_D sig_type=std_logic lab=na}
C {lab_pin.sym} 3860 400 0 0 {name=l_mna_n2_G sig_type=std_logic lab=hsm}
C {lab_pin.sym} 3900 430 0 1 {name=l_mna_n2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 400 0 1 {name=l_mna_n2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3880 600 0 0 {name=MNA_P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 570 0 1 {name=l_mna_p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 600 0 0 {name=l_mna_p1_G sig_type=std_logic lab=boost}
C {lab_pin.sym} 3900 630 0 1 {name=l_mna_p1_D sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 3900 600 0 1 {name=l_mna_p1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3880 800 0 0 {name=MNA_P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 770 0 1 {name=l_mna_p2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 800 0 0 {name=l_mna_p2_G sig_type=std_logic lab=hsm}
C {lab_pin.sym} 3900 830 0 1 {name=l_mna_p2_D sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 3900 800 0 1 {name=l_mna_p2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1000 0 0 {name=MIS_N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 970 0 1 {name=l_mis_n_D sig_type=std_logic lab=en_slew}
C {lab_pin.sym} 3860 1000 0 0 {name=l_mis_n_G sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 3900 1030 0 1 {name=l_mis_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 3900 1000 0 1 {name=l_mis_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3880 1200 0 0 {name=MIS_P L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3900 1170 0 1 {name=l_mis_p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3860 1200 0 0 {name=l_mis_p_G sig_type=std_logic lab=slew_b}
C {lab_pin.sym} 3900 1230 0 1 {name=l_mis_p_D sig_type=std_logic lab=en_slew}
C {lab_pin.sym} 3900 1200 0 1 {name=l_mis_p_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4520 -200 0 0 {name=MNO_P1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 -230 0 1 {name=l_mno_p1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 -200 0 0 {name=l_mno_p1_G sig_type=std_logic lab=boost}
C {lab_pin.sym} 4540 -170 0 1 {name=l_mno_p1_D sig_type=std_logic lab=no}
C {lab_pin.sym} 4540 -200 0 1 {name=l_mno_p1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4520 0 0 0 {name=MNO_P2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 -30 0 1 {name=l_mno_p2_S sig_type=std_logic lab=no}
C {lab_pin.sym} 4500 0 0 0 {name=l_mno_p2_G sig_type=std_logic lab=hsm_b}
C {lab_pin.sym} 4540 30 0 1 {name=l_mno_p2_D sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 4540 0 0 1 {name=l_mno_p2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4520 200 0 0 {name=MNO_N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 170 0 1 {name=l_mno_n1_D sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 4500 200 0 0 {name=l_mno_n1_G sig_type=std_logic lab=boost}
C {lab_pin.sym} 4540 230 0 1 {name=l_mno_n1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 200 0 1 {name=l_mno_n1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4520 400 0 0 {name=MNO_N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 370 0 1 {name=l_mno_n2_D sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 4500 400 0 0 {name=l_mno_n2_G sig_type=std_logic lab=hsm_b}
C {lab_pin.sym} 4540 430 0 1 {name=l_mno_n2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 400 0 1 {name=l_mno_n2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4520 600 0 0 {name=MIT_N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 570 0 1 {name=l_mit_n_D sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 4500 600 0 0 {name=l_mit_n_G sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 4540 630 0 1 {name=l_mit_n_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 4540 600 0 1 {name=l_mit_n_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4520 800 0 0 {name=MIT_P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4540 770 0 1 {name=l_mit_p_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 800 0 0 {name=l_mit_p_G sig_type=std_logic lab=en_settle}
C {lab_pin.sym} 4540 830 0 1 {name=l_mit_p_D sig_type=std_logic lab=settle_b}
C {lab_pin.sym} 4540 800 0 1 {name=l_mit_p_B sig_type=std_logic lab=vdd}
