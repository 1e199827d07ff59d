v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_detector    arbiter of the chain end against phi2 falling} -600 -560 0 0 0.2 0.2 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=arrival}
C {ipin.sym} -560 -360 0 0 {name=p4 lab=phi2}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=phi2_b}
C {opin.sym} -560 -280 0 0 {name=p6 lab=early}
T {arrival rises when the edge leaves the last chain cell; the master follows it while phi2 is high} -600 20 0 0 0.2 0.2 {}
T {and closes on the falling edge of phi2, so early is 1 when the chain ended inside the amplify phase} -600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=arrival}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=phi2}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=m}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {input gate, open in phi2} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l5 lab=arrival}
C {lab_pin.sym} -20 -420 0 0 {name=l6 lab=phi2_b}
C {lab_pin.sym} 20 -390 0 0 {name=l7 lab=m}
C {lab_pin.sym} 20 -420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -420 0 0 {name=l10 lab=m}
C {lab_pin.sym} 320 -390 0 0 {name=l11 lab=mb}
C {lab_pin.sym} 320 -420 0 0 {name=l12 lab=vdd}
T {master, regenerates against M5-M6} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=m}
C {lab_pin.sym} 320 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -420 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 620 -390 0 0 {name=l19 lab=mf}
C {lab_pin.sym} 620 -420 0 0 {name=l20 lab=vdd}
T {weak feedback, L=0.5, so the input gate always wins} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l21 lab=mf}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=mb}
C {lab_pin.sym} 620 -270 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l25 lab=mf}
C {lab_pin.sym} 880 -300 0 0 {name=l26 lab=phi2_b}
C {lab_pin.sym} 920 -270 0 0 {name=l27 lab=m}
C {lab_pin.sym} 920 -300 0 0 {name=l28 lab=vss}
T {closes the master loop when phi2 falls} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 0 {name=l29 lab=mf}
C {lab_pin.sym} 880 -420 0 0 {name=l30 lab=phi2}
C {lab_pin.sym} 920 -390 0 0 {name=l31 lab=m}
C {lab_pin.sym} 920 -420 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=mb}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=phi2_b}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=s}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=vss}
T {slave gate, open outside phi2} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l37 lab=mb}
C {lab_pin.sym} -20 -120 0 0 {name=l38 lab=phi2}
C {lab_pin.sym} 20 -90 0 0 {name=l39 lab=s}
C {lab_pin.sym} 20 -120 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 -120 0 0 {name=l42 lab=s}
C {lab_pin.sym} 320 -90 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 320 -120 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 280 0 0 0 {name=l46 lab=s}
C {lab_pin.sym} 320 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -120 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 580 -120 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 620 -90 0 0 {name=l51 lab=sf}
C {lab_pin.sym} 620 -120 0 0 {name=l52 lab=vdd}
T {weak feedback, L=0.5} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l53 lab=sf}
C {lab_pin.sym} 580 0 0 0 {name=l54 lab=sb}
C {lab_pin.sym} 620 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l57 lab=sf}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=phi2}
C {lab_pin.sym} 920 30 0 0 {name=l59 lab=s}
C {lab_pin.sym} 920 0 0 0 {name=l60 lab=vss}
T {closes the slave loop in phi2} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -120 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l61 lab=sf}
C {lab_pin.sym} 880 -120 0 0 {name=l62 lab=phi2_b}
C {lab_pin.sym} 920 -90 0 0 {name=l63 lab=s}
C {lab_pin.sym} 920 -120 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -450 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 -420 0 0 {name=l66 lab=s}
C {lab_pin.sym} 1220 -390 0 0 {name=l67 lab=early}
C {lab_pin.sym} 1220 -420 0 0 {name=l68 lab=vdd}
T {output, drives the logic input} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l69 lab=early}
C {lab_pin.sym} 1180 -300 0 0 {name=l70 lab=s}
C {lab_pin.sym} 1220 -270 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l72 lab=vss}
