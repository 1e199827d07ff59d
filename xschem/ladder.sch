v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tap3}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tap5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=tap7}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tap9}
C {iopin.sym} -400 280 0 0 {name=p8 lab=tap11}
C {iopin.sym} -400 320 0 0 {name=p9 lab=tap13}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vrefn}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {590 ohm at tt, so 16 units draw 85 uA from 0.8 V. W=5.73, the widest res_high_po the kit draws, for the least mismatch; L=9.13 keeps the 590 ohm of the earlier W=4 L=6} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l4 lab=n2}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R3 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l7 lab=tap3}
C {lab_pin.sym} 640 30 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R4 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l10 lab=n4}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=tap3}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=R5 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=tap5}
C {lab_pin.sym} 1280 30 0 0 {name=l14 lab=n4}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R6 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l16 lab=n6}
C {lab_pin.sym} 1600 30 0 0 {name=l17 lab=tap5}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R7 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l19 lab=tap7}
C {lab_pin.sym} 1920 30 0 0 {name=l20 lab=n6}
C {lab_pin.sym} 1900 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 0 0 0 {name=R8 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l22 lab=n8}
C {lab_pin.sym} 2240 30 0 0 {name=l23 lab=tap7}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R9 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=tap9}
C {lab_pin.sym} 0 290 0 0 {name=l26 lab=n8}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 260 0 0 {name=R10 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 230 0 0 {name=l28 lab=n10}
C {lab_pin.sym} 320 290 0 0 {name=l29 lab=tap9}
C {lab_pin.sym} 300 260 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 260 0 0 {name=R11 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 230 0 0 {name=l31 lab=tap11}
C {lab_pin.sym} 640 290 0 0 {name=l32 lab=n10}
C {lab_pin.sym} 620 260 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 260 0 0 {name=R12 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 230 0 0 {name=l34 lab=n12}
C {lab_pin.sym} 960 290 0 0 {name=l35 lab=tap11}
C {lab_pin.sym} 940 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=R13 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 0 {name=l37 lab=tap13}
C {lab_pin.sym} 1280 290 0 0 {name=l38 lab=n12}
C {lab_pin.sym} 1260 260 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=R14 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 230 0 0 {name=l40 lab=n14}
C {lab_pin.sym} 1600 290 0 0 {name=l41 lab=tap13}
C {lab_pin.sym} 1580 260 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=R15 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 230 0 0 {name=l43 lab=n15}
C {lab_pin.sym} 1920 290 0 0 {name=l44 lab=n14}
C {lab_pin.sym} 1900 260 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 260 0 0 {name=R16 W=5.73 L=9.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 230 0 0 {name=l46 lab=vrefp}
C {lab_pin.sym} 2240 290 0 0 {name=l47 lab=n15}
C {lab_pin.sym} 2220 260 0 0 {name=l48 lab=vss}
T {Tap j sits at vrefn + j/16 (vrefp - vrefn).} -400 400 0 0 0.3 0.3 {}
