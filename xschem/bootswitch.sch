v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clk_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mmain L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=bot}
T {1.5 um: 0.8 kohm typical, 1.05 kohm slow and hot. Body on bot (isolated p-well): Vgb stays at the boost and Ron moves under 5% over 0.5 to 1.3 V} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=Mtrack L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=bot}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=bot}
T {copies the input onto bot while on} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mfollow L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=bot}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=bot}
T {keeps ng on bot once bot passes vdd-Vt, where Mstart stops conducting; long so it stays weak} 680 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mstart L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=bot}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {pulls ng to bot at turn-on, which opens Mpass} 1000 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mprot L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=gate}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=x}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=bot}
T {2 um, stronger than Moff so x falls no faster than the gate; body on bot keeps its drain-body at the boost} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=Moff L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l21 lab=x}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=clk_b}
C {lab_pin.sym} 340 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l24 lab=vss}
T {pulls the gate down at turn-off, through Mprot} 360 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 260 0 0 {name=Mhold L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 660 290 0 0 {name=l27 lab=x}
C {lab_pin.sym} 660 260 0 0 {name=l28 lab=vdd}
T {holds x at vdd while on, so Mprot sees at most vin + boost - vdd} 680 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=Mdis L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l29 lab=bot}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=clk_b}
C {lab_pin.sym} 980 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l32 lab=vss}
T {clears the bottom plate while off; 1 um for the p-well junction on bot} 1000 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=Mcharge L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=gate}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=top}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=top}
T {recharges the top plate to vdd while off; n-well on top} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=Mpass L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l37 lab=top}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 340 550 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 340 520 0 0 {name=l40 lab=top}
T {passes the top plate to the gate while on; n-well on top} 360 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=Mrelease L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 660 550 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 660 520 0 0 {name=l44 lab=vdd}
T {returns ng to vdd while off, which shuts Mpass} 680 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 520 0 0 {name=Cboot model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l45 lab=top}
C {lab_pin.sym} 960 550 0 0 {name=l46 lab=bot}
T {60 fF, about 5x the gate-node parasitic: a boost near 0.85 vdd} 1000 565 0 0 0.2 0.2 {}
T {Mmain, Mtrack, Mfollow and Mprot sit in an isolated p-well on bot inside a deep n-well on vdd. Both well junctions come from the extraction as capacitances. The kit's pw2dn device stalls every transient, and Magic extracts no ps2dn device from a deep n-well.} -400 280 0 0 0.2 0.2 {}
