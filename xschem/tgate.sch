v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a}
C {iopin.sym} -400 120 0 0 {name=p4 lab=b}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {low-threshold so the gate still conducts at mid-rail when slow and cold} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=Mp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {2x Mn width for a flat Ron across the range; shortest lvt length} 360 45 0 0 0.2 0.2 {}
