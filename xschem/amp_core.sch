v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp_core: folded-cascode first stage, Miller second stage, phi1 resets} -380 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -300 0 0 0 {name=p6 lab=outn}
C {ipin.sym} -300 40 0 0 {name=p7 lab=ctrl}
C {ipin.sym} -300 80 0 0 {name=p8 lab=vbp1}
C {ipin.sym} -300 120 0 0 {name=p9 lab=vbn1}
C {ipin.sym} -300 160 0 0 {name=p10 lab=vcp}
C {ipin.sym} -300 200 0 0 {name=p11 lab=vcn}
C {ipin.sym} -300 240 0 0 {name=p12 lab=vbp2}
C {ipin.sym} -300 280 0 0 {name=p13 lab=vcma}
C {ipin.sym} -300 320 0 0 {name=p14 lab=phi1}
C {ipin.sym} -300 360 0 0 {name=p15 lab=phi1_b}
T {input pair and tail} -40 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -200 0 0 {name=M1 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=l_m1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l_m1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 60 -170 0 1 {name=l_m1_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 60 -200 0 1 {name=l_m1_B sig_type=std_logic lab=tail}
T {lvt pair for 0.5 V inputs: gm 0.6 mS at 54 uA, Cin near 70 fF} 180 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 0 0 0 {name=M2 L=0.5 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -30 0 1 {name=l_m2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_m2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 60 30 0 1 {name=l_m2_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 60 0 0 1 {name=l_m2_B sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 40 200 0 0 {name=MT L=0.5 W=23.75 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l_mt_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l_mt_G sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 60 230 0 1 {name=l_mt_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 200 0 1 {name=l_mt_B sig_type=std_logic lab=vdd}
T {19 units of vbp1: 108 uA, 1.3x in boost} 180 180 0 0 0.2 0.2 {}
T {folded cascode} 600 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=MB1 L=1 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l_mb1_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 660 -200 0 0 {name=l_mb1_G sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 700 -170 0 1 {name=l_mb1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -200 0 1 {name=l_mb1_B sig_type=std_logic lab=vss}
T {12 units: half tail + steering share + source, 130 uA} 820 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MB2 L=1 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l_mb2_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 660 0 0 0 {name=l_mb2_G sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 700 30 0 1 {name=l_mb2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l_mb2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=MNC1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l_mnc1_D sig_type=std_logic lab=xp}
C {lab_pin.sym} 660 200 0 0 {name=l_mnc1_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 700 230 0 1 {name=l_mnc1_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 700 200 0 1 {name=l_mnc1_B sig_type=std_logic lab=vss}
T {L=1 for gain, Vds margin 0.15 V at ss_hot} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MNC2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l_mnc2_D sig_type=std_logic lab=xn}
C {lab_pin.sym} 660 400 0 0 {name=l_mnc2_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 700 430 0 1 {name=l_mnc2_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 700 400 0 1 {name=l_mnc2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 600 0 0 {name=MPC1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l_mpc1_S sig_type=std_logic lab=sp}
C {lab_pin.sym} 660 600 0 0 {name=l_mpc1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 630 0 1 {name=l_mpc1_D sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 600 0 1 {name=l_mpc1_B sig_type=std_logic lab=vdd}
T {lvt cascode, leaves 0.3 V for the source at 1.7 V} 820 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 800 0 0 {name=MPC2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l_mpc2_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 800 0 0 {name=l_mpc2_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 830 0 1 {name=l_mpc2_D sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 800 0 1 {name=l_mpc2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 1000 0 0 {name=MS1 L=0.5 W=15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l_ms1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1000 0 0 {name=l_ms1_G sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 700 1030 0 1 {name=l_ms1_D sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 1000 0 1 {name=l_ms1_B sig_type=std_logic lab=vdd}
T {12 units: 65 uA, 20% above half the tail so a slewing side keeps current} 820 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 1200 0 0 {name=MS2 L=0.5 W=15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l_ms2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1200 0 0 {name=l_ms2_G sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 700 1230 0 1 {name=l_ms2_D sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 1200 0 1 {name=l_ms2_B sig_type=std_logic lab=vdd}
T {common-mode steering} 1240 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -200 0 0 {name=MCT L=0.5 W=10 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l_mct_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -200 0 0 {name=l_mct_G sig_type=std_logic lab=vbp1}
C {lab_pin.sym} 1340 -170 0 1 {name=l_mct_D sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1340 -200 0 1 {name=l_mct_B sig_type=std_logic lab=vdd}
T {8 units, scales with the boost like the tail} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MA1 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l_ma1_S sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1300 0 0 0 {name=l_ma1_G sig_type=std_logic lab=vcma}
C {lab_pin.sym} 1340 30 0 1 {name=l_ma1_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 1340 0 0 1 {name=l_ma1_B sig_type=std_logic lab=ctail}
T {weak inversion for common-mode gain} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 200 0 0 {name=MA2 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 170 0 1 {name=l_ma2_S sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1300 200 0 0 {name=l_ma2_G sig_type=std_logic lab=vcma}
C {lab_pin.sym} 1340 230 0 1 {name=l_ma2_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 1340 200 0 1 {name=l_ma2_B sig_type=std_logic lab=ctail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 400 0 0 {name=MCB L=0.5 W=64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l_mcb_S sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1300 400 0 0 {name=l_mcb_G sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 1340 430 0 1 {name=l_mcb_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 400 0 1 {name=l_mcb_B sig_type=std_logic lab=ctail}
T {wider than one side so balance sits at ctrl = vcmref} 1460 380 0 0 0.2 0.2 {}
T {second stage and compensation} 1880 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -200 0 0 {name=MO1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -230 0 1 {name=l_mo1_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1940 -200 0 0 {name=l_mo1_G sig_type=std_logic lab=xp}
C {lab_pin.sym} 1980 -170 0 1 {name=l_mo1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -200 0 1 {name=l_mo1_B sig_type=std_logic lab=vss}
T {gm2 3.2 mS at 340 uA} 2100 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MO2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l_mo2_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1940 0 0 0 {name=l_mo2_G sig_type=std_logic lab=xn}
C {lab_pin.sym} 1980 30 0 1 {name=l_mo2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 1 {name=l_mo2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 200 0 0 {name=ML1 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l_ml1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 200 0 0 {name=l_ml1_G sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1980 230 0 1 {name=l_ml1_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 200 0 1 {name=l_ml1_B sig_type=std_logic lab=vdd}
T {8 units of vbp2: 340 uA, 1.2x in settle, above (I_tail,boost/2)(1+CL/Cc)} 2100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 400 0 0 {name=ML2 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l_ml2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 400 0 0 {name=l_ml2_G sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1980 430 0 1 {name=l_ml2_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 400 0 1 {name=l_ml2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1960 600 0 0 {name=RZ1 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 570 0 1 {name=l_rz1_P sig_type=std_logic lab=xp}
C {lab_pin.sym} 1960 630 0 1 {name=l_rz1_M sig_type=std_logic lab=zp}
C {lab_pin.sym} 1940 600 0 0 {name=l_rz1_B sig_type=std_logic lab=vss}
T {about 1 kohm, above 1/gm2 of 320 ohm} 2100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1960 800 0 0 {name=RZ2 W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1960 770 0 1 {name=l_rz2_P sig_type=std_logic lab=xn}
C {lab_pin.sym} 1960 830 0 1 {name=l_rz2_M sig_type=std_logic lab=zn}
C {lab_pin.sym} 1940 800 0 0 {name=l_rz2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1000 0 0 {name=CC1 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 970 0 1 {name=l_cc1_c0 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1960 1030 0 1 {name=l_cc1_c1 sig_type=std_logic lab=outp}
T {300 fF Miller, bottom plate on the output} 2100 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 1200 0 0 {name=CC2 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 1170 0 1 {name=l_cc2_c0 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1960 1230 0 1 {name=l_cc2_c1 sig_type=std_logic lab=outn}
T {phi1 resets} 2520 -330 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -200 0 0 {name=MSON L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -230 0 1 {name=l_mson_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 2580 -200 0 0 {name=l_mson_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2620 -170 0 1 {name=l_mson_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 2620 -200 0 1 {name=l_mson_B sig_type=std_logic lab=vss}
T {output short, 2.2 kohm at ss_cold and 0.9 V} 2740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=MSOP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l_msop_S sig_type=std_logic lab=outn}
C {lab_pin.sym} 2580 0 0 0 {name=l_msop_G sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2620 30 0 1 {name=l_msop_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 2620 0 0 1 {name=l_msop_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MSXN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l_msxn_D sig_type=std_logic lab=xp}
C {lab_pin.sym} 2580 200 0 0 {name=l_msxn_G sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2620 230 0 1 {name=l_msxn_S sig_type=std_logic lab=xn}
C {lab_pin.sym} 2620 200 0 1 {name=l_msxn_B sig_type=std_logic lab=vss}
T {first-stage short clears the Miller charge, 4.9 kohm at ss_cold} 2740 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 400 0 0 {name=MSXP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l_msxp_S sig_type=std_logic lab=xn}
C {lab_pin.sym} 2580 400 0 0 {name=l_msxp_G sig_type=std_logic lab=phi1_b}
C {lab_pin.sym} 2620 430 0 1 {name=l_msxp_D sig_type=std_logic lab=xp}
C {lab_pin.sym} 2620 400 0 1 {name=l_msxp_B sig_type=std_logic lab=vdd}
