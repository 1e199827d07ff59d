v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell    current-starved delay with 5-bit MIM trim} -600 -560 0 0 0.2 0.2 {}
C {iopin.sym} -560 -480 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} -560 -360 0 0 {name=p4 lab=in}
C {opin.sym} -560 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -560 -280 0 0 {name=p6 lab=trim4}
C {ipin.sym} -560 -240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -560 -200 0 0 {name=p8 lab=trim2}
C {ipin.sym} -560 -160 0 0 {name=p9 lab=trim1}
C {ipin.sym} -560 -120 0 0 {name=p10 lab=trim0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M1 L=1 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -420 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -390 0 0 {name=l3 lab=p}
C {lab_pin.sym} 20 -420 0 0 {name=l4 lab=vdd}
T {starve source, mirrors vbp, L=1 as the bias diode; three fingers of 5 um, as drawn, set about 20 uA and keep mismatch under 2%} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=p}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vdd}
T {start switch, wide enough that the starve source stays saturated at 1.7 V} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 -180 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 -150 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -180 0 0 {name=l12 lab=vss}
T {clears x while in is high, fast against the 50 ns of phi1} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -210 0 0 {name=l13 lab=out}
C {lab_pin.sym} 480 -180 0 0 {name=l14 lab=x}
C {lab_pin.sym} 520 -150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 -180 0 0 {name=l16 lab=vss}
T {output inverter, threshold near 0.9 V sets the timed swing of x} 540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l18 lab=x}
C {lab_pin.sym} 520 -270 0 0 {name=l19 lab=out}
C {lab_pin.sym} 520 -300 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.15 L=5.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 0 30 0 0 {name=l22 lab=vss}
T {fixed part of the timing capacitor, places code 0 at 0.6 of the typical delay} 30 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l23 lab=x}
C {lab_pin.sym} 300 30 0 0 {name=l24 lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 280 120 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 90 0 0 {name=l25 lab=b0}
C {lab_pin.sym} 260 120 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 300 150 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 300 120 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C3 model=cap_mim_m3_1 W=1.3 L=1.3 MF=2 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 0 {name=l31 lab=x}
C {lab_pin.sym} 560 30 0 0 {name=l32 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 540 120 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 90 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 520 120 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 560 150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 560 120 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C4 model=cap_mim_m3_1 W=1.3 L=1.3 MF=4 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l40 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 780 120 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 820 150 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C5 model=cap_mim_m3_1 W=1.3 L=1.3 MF=8 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l47 lab=x}
C {lab_pin.sym} 1080 30 0 0 {name=l48 lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 90 0 0 {name=l49 lab=b3}
C {lab_pin.sym} 1040 120 0 0 {name=l50 lab=trim3}
C {lab_pin.sym} 1080 150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1080 120 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=C6 model=cap_mim_m3_1 W=1.3 L=1.3 MF=16 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l55 lab=x}
C {lab_pin.sym} 1340 30 0 0 {name=l56 lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 1320 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 90 0 0 {name=l57 lab=b4}
C {lab_pin.sym} 1300 120 0 0 {name=l58 lab=trim4}
C {lab_pin.sym} 1340 150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1340 120 0 0 {name=l60 lab=vss}
T {trim: 2^i units of 1.3 x 1.3 um (4.2 fF), one LSB is about 3.2% of the typical delay;} 300 -80 0 0 0.2 0.2 {}
T {switches scale with their capacitors so that the off-state residue stays binary} 300 -60 0 0 0.2 0.2 {}
T {in falling starts a constant-current ramp on x, and out falls when x crosses the inverter threshold;} -600 80 0 0 0.2 0.2 {}
T {in rising clears x at once. The timed edge of x rises, so an open trim switch leaves its bottom plate} -600 100 0 0 0.2 0.2 {}
T {following x upwards from vss; a falling ramp would pull it below vss into the switch junction.} -600 120 0 0 0.2 0.2 {}
