v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vrefp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vrefn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=phi1}
C {iopin.sym} -400 360 0 0 {name=p10 lab=bfp}
C {iopin.sym} -400 400 0 0 {name=p11 lab=bfn}
C {iopin.sym} -400 440 0 0 {name=p12 lab=bd1p}
C {iopin.sym} -400 480 0 0 {name=p13 lab=bd2p}
C {iopin.sym} -400 520 0 0 {name=p14 lab=bd3p}
C {iopin.sym} -400 560 0 0 {name=p15 lab=bd4p}
C {iopin.sym} -400 600 0 0 {name=p16 lab=bd5p}
C {iopin.sym} -400 640 0 0 {name=p17 lab=bd6p}
C {iopin.sym} -400 680 0 0 {name=p18 lab=bd1n}
C {iopin.sym} -400 720 0 0 {name=p19 lab=bd2n}
C {iopin.sym} -400 760 0 0 {name=p20 lab=bd3n}
C {iopin.sym} -400 800 0 0 {name=p21 lab=bd4n}
C {iopin.sym} -400 840 0 0 {name=p22 lab=bd5n}
C {iopin.sym} -400 880 0 0 {name=p23 lab=bd6n}
C {ipin.sym} -400 920 0 0 {name=p24 lab=php1}
C {ipin.sym} -400 960 0 0 {name=p25 lab=php2}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=php3}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=php4}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=php5}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=php6}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=plp1}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=plp2}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=plp3}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=plp4}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=plp5}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=plp6}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=phn1}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=phn2}
C {ipin.sym} -400 1480 0 0 {name=p38 lab=phn3}
C {ipin.sym} -400 1520 0 0 {name=p39 lab=phn4}
C {ipin.sym} -400 1560 0 0 {name=p40 lab=phn5}
C {ipin.sym} -400 1600 0 0 {name=p41 lab=phn6}
C {ipin.sym} -400 1640 0 0 {name=p42 lab=pln1}
C {ipin.sym} -400 1680 0 0 {name=p43 lab=pln2}
C {ipin.sym} -400 1720 0 0 {name=p44 lab=pln3}
C {ipin.sym} -400 1760 0 0 {name=p45 lab=pln4}
C {ipin.sym} -400 1800 0 0 {name=p46 lab=pln5}
C {ipin.sym} -400 1840 0 0 {name=p47 lab=pln6}
T {outp and outn only pass through the array to its amplifier edge, with vss between them and the summing routes, so that their coupling is in the extraction} -400 1890 0 0 0.3 0.3 {}
T {side p} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CFAP model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bfp}
T {125 fF half, set by kT/C; 0.04% matching} 30 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CFBP model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=sump}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=bfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CD1P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=sump}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=bd1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD2P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=sump}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=bd2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD3P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=sump}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=bd3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CD4P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=sump}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=bd4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CD5P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sump}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=bd5p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CD6P model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=sump}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=bd6p}
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 0 {name=MH1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l17 lab=vrefp}
C {lab_pin.sym} 360 200 0 0 {name=l18 lab=php1}
C {lab_pin.sym} 400 230 0 0 {name=l19 lab=bd1p}
C {lab_pin.sym} 400 200 0 0 {name=l20 lab=vdd}
T {0.3 ns into a 125 fF half} 420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 200 0 0 {name=MH2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=vrefp}
C {lab_pin.sym} 560 200 0 0 {name=l22 lab=php2}
C {lab_pin.sym} 600 230 0 0 {name=l23 lab=bd2p}
C {lab_pin.sym} 600 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=MH3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=vrefp}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=php3}
C {lab_pin.sym} 800 230 0 0 {name=l27 lab=bd3p}
C {lab_pin.sym} 800 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=MH4P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l29 lab=vrefp}
C {lab_pin.sym} 960 200 0 0 {name=l30 lab=php4}
C {lab_pin.sym} 1000 230 0 0 {name=l31 lab=bd4p}
C {lab_pin.sym} 1000 200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 200 0 0 {name=MH5P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l33 lab=vrefp}
C {lab_pin.sym} 1160 200 0 0 {name=l34 lab=php5}
C {lab_pin.sym} 1200 230 0 0 {name=l35 lab=bd5p}
C {lab_pin.sym} 1200 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=MH6P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l37 lab=vrefp}
C {lab_pin.sym} 1360 200 0 0 {name=l38 lab=php6}
C {lab_pin.sym} 1400 230 0 0 {name=l39 lab=bd6p}
C {lab_pin.sym} 1400 200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 400 0 0 {name=ML1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l41 lab=bd1p}
C {lab_pin.sym} 360 400 0 0 {name=l42 lab=plp1}
C {lab_pin.sym} 400 430 0 0 {name=l43 lab=vrefn}
C {lab_pin.sym} 400 400 0 0 {name=l44 lab=vss}
T {half the PMOS width for the same on-resistance} 420 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=ML2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=bd2p}
C {lab_pin.sym} 560 400 0 0 {name=l46 lab=plp2}
C {lab_pin.sym} 600 430 0 0 {name=l47 lab=vrefn}
C {lab_pin.sym} 600 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=ML3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=bd3p}
C {lab_pin.sym} 760 400 0 0 {name=l50 lab=plp3}
C {lab_pin.sym} 800 430 0 0 {name=l51 lab=vrefn}
C {lab_pin.sym} 800 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=ML4P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=bd4p}
C {lab_pin.sym} 960 400 0 0 {name=l54 lab=plp4}
C {lab_pin.sym} 1000 430 0 0 {name=l55 lab=vrefn}
C {lab_pin.sym} 1000 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 400 0 0 {name=ML5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l57 lab=bd5p}
C {lab_pin.sym} 1160 400 0 0 {name=l58 lab=plp5}
C {lab_pin.sym} 1200 430 0 0 {name=l59 lab=vrefn}
C {lab_pin.sym} 1200 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 400 0 0 {name=ML6P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l61 lab=bd6p}
C {lab_pin.sym} 1360 400 0 0 {name=l62 lab=plp6}
C {lab_pin.sym} 1400 430 0 0 {name=l63 lab=vrefn}
C {lab_pin.sym} 1400 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 400 0 0 {name=MRP L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l65 lab=sump}
C {lab_pin.sym} -40 400 0 0 {name=l66 lab=phi1}
C {lab_pin.sym} 0 430 0 0 {name=l67 lab=vrefn}
C {lab_pin.sym} 0 400 0 0 {name=l68 lab=vss}
T {top-plate reset, 90 ohm, so the tracking current of 1.1 pF lags the sample by 0.1 ns only} 20 445 0 0 0.2 0.2 {}
T {side n} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CFAN model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l69 lab=sumn}
C {lab_pin.sym} 0 1030 0 0 {name=l70 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CFBN model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l71 lab=sumn}
C {lab_pin.sym} 200 1030 0 0 {name=l72 lab=bfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CD1N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l73 lab=sumn}
C {lab_pin.sym} 400 1030 0 0 {name=l74 lab=bd1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CD2N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l75 lab=sumn}
C {lab_pin.sym} 600 1030 0 0 {name=l76 lab=bd2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CD3N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l77 lab=sumn}
C {lab_pin.sym} 800 1030 0 0 {name=l78 lab=bd3n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CD4N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l79 lab=sumn}
C {lab_pin.sym} 1000 1030 0 0 {name=l80 lab=bd4n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CD5N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l81 lab=sumn}
C {lab_pin.sym} 1200 1030 0 0 {name=l82 lab=bd5n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CD6N model=cap_mim_m3_1 W=7.9 L=7.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l83 lab=sumn}
C {lab_pin.sym} 1400 1030 0 0 {name=l84 lab=bd6n}
C {sky130_fd_pr/pfet_01v8.sym} 380 1200 0 0 {name=MH1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l85 lab=vrefp}
C {lab_pin.sym} 360 1200 0 0 {name=l86 lab=phn1}
C {lab_pin.sym} 400 1230 0 0 {name=l87 lab=bd1n}
C {lab_pin.sym} 400 1200 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 1200 0 0 {name=MH2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l89 lab=vrefp}
C {lab_pin.sym} 560 1200 0 0 {name=l90 lab=phn2}
C {lab_pin.sym} 600 1230 0 0 {name=l91 lab=bd2n}
C {lab_pin.sym} 600 1200 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 1200 0 0 {name=MH3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l93 lab=vrefp}
C {lab_pin.sym} 760 1200 0 0 {name=l94 lab=phn3}
C {lab_pin.sym} 800 1230 0 0 {name=l95 lab=bd3n}
C {lab_pin.sym} 800 1200 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=MH4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l97 lab=vrefp}
C {lab_pin.sym} 960 1200 0 0 {name=l98 lab=phn4}
C {lab_pin.sym} 1000 1230 0 0 {name=l99 lab=bd4n}
C {lab_pin.sym} 1000 1200 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1200 0 0 {name=MH5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l101 lab=vrefp}
C {lab_pin.sym} 1160 1200 0 0 {name=l102 lab=phn5}
C {lab_pin.sym} 1200 1230 0 0 {name=l103 lab=bd5n}
C {lab_pin.sym} 1200 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=MH6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l105 lab=vrefp}
C {lab_pin.sym} 1360 1200 0 0 {name=l106 lab=phn6}
C {lab_pin.sym} 1400 1230 0 0 {name=l107 lab=bd6n}
C {lab_pin.sym} 1400 1200 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 380 1400 0 0 {name=ML1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l109 lab=bd1n}
C {lab_pin.sym} 360 1400 0 0 {name=l110 lab=pln1}
C {lab_pin.sym} 400 1430 0 0 {name=l111 lab=vrefn}
C {lab_pin.sym} 400 1400 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 1400 0 0 {name=ML2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l113 lab=bd2n}
C {lab_pin.sym} 560 1400 0 0 {name=l114 lab=pln2}
C {lab_pin.sym} 600 1430 0 0 {name=l115 lab=vrefn}
C {lab_pin.sym} 600 1400 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1400 0 0 {name=ML3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l117 lab=bd3n}
C {lab_pin.sym} 760 1400 0 0 {name=l118 lab=pln3}
C {lab_pin.sym} 800 1430 0 0 {name=l119 lab=vrefn}
C {lab_pin.sym} 800 1400 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=ML4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 0 {name=l121 lab=bd4n}
C {lab_pin.sym} 960 1400 0 0 {name=l122 lab=pln4}
C {lab_pin.sym} 1000 1430 0 0 {name=l123 lab=vrefn}
C {lab_pin.sym} 1000 1400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1400 0 0 {name=ML5N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l125 lab=bd5n}
C {lab_pin.sym} 1160 1400 0 0 {name=l126 lab=pln5}
C {lab_pin.sym} 1200 1430 0 0 {name=l127 lab=vrefn}
C {lab_pin.sym} 1200 1400 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1400 0 0 {name=ML6N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l129 lab=bd6n}
C {lab_pin.sym} 1360 1400 0 0 {name=l130 lab=pln6}
C {lab_pin.sym} 1400 1430 0 0 {name=l131 lab=vrefn}
C {lab_pin.sym} 1400 1400 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 1400 0 0 {name=MRN L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l133 lab=sumn}
C {lab_pin.sym} -40 1400 0 0 {name=l134 lab=phi1}
C {lab_pin.sym} 0 1430 0 0 {name=l135 lab=vrefn}
C {lab_pin.sym} 0 1400 0 0 {name=l136 lab=vss}
