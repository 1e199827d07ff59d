v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=botp}
C {iopin.sym} -400 160 0 0 {name=p5 lab=botn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vrst}
C {ipin.sym} -400 240 0 0 {name=p7 lab=phi1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=phi2}
C {opin.sym} -400 320 0 0 {name=p9 lab=q}
C {opin.sym} -400 360 0 0 {name=p10 lab=q_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=topp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=botp}
T {251 fF, about 3x the pair's gate and Miller capacitance} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=Cn model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=topn}
C {lab_pin.sym} 320 30 0 0 {name=l4 lab=botn}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mrp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l5 lab=topp}
C {lab_pin.sym} 620 0 0 0 {name=l6 lab=phi2}
C {lab_pin.sym} 660 30 0 0 {name=l7 lab=vrst}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
T {top plates reset to vrefn_adc (0.5 V); an NMOS there has 1.2 V of drive} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l9 lab=topn}
C {lab_pin.sym} 940 0 0 0 {name=l10 lab=phi2}
C {lab_pin.sym} 980 30 0 0 {name=l11 lab=vrst}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=Mbias L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1300 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
T {10 uA from vbn, 5 uA/um at L=1} 1320 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mbp L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Mtail L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
T {40 uA preamplifier tail} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 260 0 0 {name=Mip L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 300 260 0 0 {name=l26 lab=topp}
C {lab_pin.sym} 340 290 0 0 {name=l27 lab=om}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=vdd}
T {low-threshold pair: with its gates at 0.5 V the tail keeps 0.3 V at 1.7 V. 16x1 um sets most of the offset} 360 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 260 0 0 {name=Min L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=topn}
C {lab_pin.sym} 660 290 0 0 {name=l31 lab=op}
C {lab_pin.sym} 660 260 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=Mdp L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l33 lab=op}
C {lab_pin.sym} 940 260 0 0 {name=l34 lab=op}
C {lab_pin.sym} 980 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l36 lab=vss}
T {diode load; long so its mismatch refers small to the input} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=Mdm L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l37 lab=om}
C {lab_pin.sym} 1260 260 0 0 {name=l38 lab=om}
C {lab_pin.sym} 1300 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mxp L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=op}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=om}
C {lab_pin.sym} 1620 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1620 260 0 0 {name=l44 lab=vss}
T {cross-coupled load at 0.8 of the diode: gain near 9, still single-valued} 1640 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mxm L=2 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l45 lab=om}
C {lab_pin.sym} -20 520 0 0 {name=l46 lab=op}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=Mlt L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 300 520 0 0 {name=l50 lab=phi1}
C {lab_pin.sym} 340 550 0 0 {name=l51 lab=lt}
C {lab_pin.sym} 340 520 0 0 {name=l52 lab=vdd}
T {the latch fires as phi1 falls} 360 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 520 0 0 {name=Mls L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l53 lab=lt}
C {lab_pin.sym} 620 520 0 0 {name=l54 lab=om}
C {lab_pin.sym} 660 550 0 0 {name=l55 lab=xs}
C {lab_pin.sym} 660 520 0 0 {name=l56 lab=vdd}
T {low-threshold inputs: the preamplifier output sits near 0.85 V. Two fingers about the drain halve the junction on xs} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 520 0 0 {name=Mlr L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l57 lab=lt}
C {lab_pin.sym} 940 520 0 0 {name=l58 lab=op}
C {lab_pin.sym} 980 550 0 0 {name=l59 lab=xr}
C {lab_pin.sym} 980 520 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 520 0 0 {name=Mus L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=xs}
C {lab_pin.sym} 1260 520 0 0 {name=l62 lab=rr}
C {lab_pin.sym} 1300 550 0 0 {name=l63 lab=ss}
C {lab_pin.sym} 1300 520 0 0 {name=l64 lab=vdd}
T {low-threshold: a regular pfet sees only 1.0 to 1.2 V here and is near its threshold at ss_cold} 1320 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=Mur L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l65 lab=xr}
C {lab_pin.sym} 1580 520 0 0 {name=l66 lab=ss}
C {lab_pin.sym} 1620 550 0 0 {name=l67 lab=rr}
C {lab_pin.sym} 1620 520 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mns L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=ss}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=rr}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 780 0 0 {name=Mnr L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l73 lab=rr}
C {lab_pin.sym} 300 780 0 0 {name=l74 lab=ss}
C {lab_pin.sym} 340 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=Mcs L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l77 lab=ss}
C {lab_pin.sym} 620 780 0 0 {name=l78 lab=phi1}
C {lab_pin.sym} 660 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l80 lab=vss}
T {cleared in phi1} 680 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=Mcr L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l81 lab=rr}
C {lab_pin.sym} 940 780 0 0 {name=l82 lab=phi1}
C {lab_pin.sym} 980 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 780 0 0 {name=Mcxs L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l85 lab=xs}
C {lab_pin.sym} 1260 780 0 0 {name=l86 lab=phi1}
C {lab_pin.sym} 1300 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=Mcxr L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l89 lab=xr}
C {lab_pin.sym} 1580 780 0 0 {name=l90 lab=phi1}
C {lab_pin.sym} 1620 810 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Misp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=ss}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=sb}
C {lab_pin.sym} 20 1040 0 0 {name=l96 lab=vdd}
T {a 2:1 nfet sets the inverter threshold low, so sb falls early on the slow rise of ss} 40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1040 0 0 {name=Misn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 300 1040 0 0 {name=l98 lab=ss}
C {lab_pin.sym} 340 1070 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 340 1040 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=Mirp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l102 lab=rr}
C {lab_pin.sym} 660 1070 0 0 {name=l103 lab=rb}
C {lab_pin.sym} 660 1040 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=Mirn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l105 lab=rb}
C {lab_pin.sym} 940 1040 0 0 {name=l106 lab=rr}
C {lab_pin.sym} 980 1070 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 980 1040 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=Mqp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1260 1040 0 0 {name=l110 lab=sb}
C {lab_pin.sym} 1300 1070 0 0 {name=l111 lab=q}
C {lab_pin.sym} 1300 1040 0 0 {name=l112 lab=vdd}
T {q rises one inverter after ss and falls with rr directly, so both edges drive 20 fF of decoder gates alike} 1320 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=Mqn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1580 1040 0 0 {name=l114 lab=rr}
C {lab_pin.sym} 1620 1070 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mqbp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l118 lab=rb}
C {lab_pin.sym} 20 1330 0 0 {name=l119 lab=q_b}
C {lab_pin.sym} 20 1300 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=Mqbn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l121 lab=q_b}
C {lab_pin.sym} 300 1300 0 0 {name=l122 lab=ss}
C {lab_pin.sym} 340 1330 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 340 1300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=Mkqp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l126 lab=q_b}
C {lab_pin.sym} 660 1330 0 0 {name=l127 lab=q}
C {lab_pin.sym} 660 1300 0 0 {name=l128 lab=vdd}
T {keepers hold the decision through phi2 and the next phi1; the drivers overpower them more than 3 to 1} 680 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1300 0 0 {name=Mkqn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1270 0 0 {name=l129 lab=q}
C {lab_pin.sym} 940 1300 0 0 {name=l130 lab=q_b}
C {lab_pin.sym} 980 1330 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 980 1300 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1300 0 0 {name=Mkbp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1260 1300 0 0 {name=l134 lab=q}
C {lab_pin.sym} 1300 1330 0 0 {name=l135 lab=q_b}
C {lab_pin.sym} 1300 1300 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=Mkbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 0 {name=l137 lab=q_b}
C {lab_pin.sym} 1580 1300 0 0 {name=l138 lab=q}
C {lab_pin.sym} 1620 1330 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1300 0 0 {name=l140 lab=vss}
