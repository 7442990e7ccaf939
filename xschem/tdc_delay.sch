v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retiming pulse about 2.5 ns after FB} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=P}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=X1}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {minimum, same input as the CKR buffer} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=X1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VDD}
T {0.84: rise equal to fall} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 100 0 0 {name=R1 L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l9 lab=X1}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l11 lab=VSS}
T {14 um xhigh poly, about 80 kohm: half the 2.5 ns delay} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MC1N L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l13 lab=X2}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l15 lab=VSS}
T {1x1 gate cap to ground, about 9 fF with the pmos below} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=MC1P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 180 350 0 0 {name=l17 lab=X2}
C {devices/lab_pin.sym} 220 380 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 220 350 0 0 {name=l19 lab=VDD}
T {1x1 gate cap to VDD, evens the two edges} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l20 lab=X3}
C {devices/lab_pin.sym} 580 350 0 0 {name=l21 lab=X2}
C {devices/lab_pin.sym} 620 380 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 620 350 0 0 {name=l23 lab=VSS}
T {minimum: slow input, keeps crowbar current low} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 980 350 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l26 lab=X3}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l27 lab=VDD}
T {0.84: trip point near mid-rail} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 350 0 0 {name=R2 L=14 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 320 0 0 {name=l28 lab=X3}
C {devices/lab_pin.sym} 1400 380 0 0 {name=l29 lab=X4}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l30 lab=VSS}
T {14 um xhigh poly, about 80 kohm: half the 2.5 ns delay} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MC2N L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 180 600 0 0 {name=l32 lab=X4}
C {devices/lab_pin.sym} 220 630 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l34 lab=VSS}
T {1x1 gate cap to ground, about 9 fF with the pmos below} 240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MC2P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l36 lab=X4}
C {devices/lab_pin.sym} 620 630 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 0 {name=l38 lab=VDD}
T {1x1 gate cap to VDD, evens the two edges} 640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l39 lab=X5}
C {devices/lab_pin.sym} 980 600 0 0 {name=l40 lab=X4}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l42 lab=VSS}
T {minimum: slow input, keeps crowbar current low} 1040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l44 lab=X4}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l45 lab=X5}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l46 lab=VDD}
T {0.84: trip point near mid-rail} 1440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MN4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l47 lab=X6}
C {devices/lab_pin.sym} 180 850 0 0 {name=l48 lab=X5}
C {devices/lab_pin.sym} 220 880 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 220 850 0 0 {name=l50 lab=VSS}
T {0.6/0.15: sharpens the edge for the pulse gate} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 850 0 0 {name=MP4 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 580 850 0 0 {name=l52 lab=X5}
C {devices/lab_pin.sym} 620 880 0 0 {name=l53 lab=X6}
C {devices/lab_pin.sym} 620 850 0 0 {name=l54 lab=VDD}
T {1.2/0.15: rise equal to fall} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=MN5 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l55 lab=X7}
C {devices/lab_pin.sym} 980 850 0 0 {name=l56 lab=X6}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l58 lab=VSS}
T {0.42/0.8: three of these set the 1 ns pulse width} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=MP5 L=0.8 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l60 lab=X6}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l61 lab=X7}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l62 lab=VDD}
T {0.84/0.8: trip point near mid-rail} 1440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MN6 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l63 lab=X8}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l64 lab=X7}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l66 lab=VSS}
T {0.42/0.8: three of these set the 1 ns pulse width} 240 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=MP6 L=0.8 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l68 lab=X7}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l69 lab=X8}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l70 lab=VDD}
T {0.84/0.8: trip point near mid-rail} 640 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MN7 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l71 lab=X9}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l72 lab=X8}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l74 lab=VSS}
T {0.42/0.8: three of these set the 1 ns pulse width} 1040 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MP7 L=0.8 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l76 lab=X8}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l77 lab=X9}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l78 lab=VDD}
T {0.84/0.8: trip point near mid-rail} 1440 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=MN8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l79 lab=PB}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l80 lab=X6}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l81 lab=A8}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l82 lab=VSS}
T {1.5 NAND stack: PB low while X6 and X9 are both high} 240 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MN9 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l83 lab=A8}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l84 lab=X9}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l86 lab=VSS}
T {same as MN8} 640 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=MP8 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l88 lab=X6}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l89 lab=PB}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l90 lab=VDD}
T {1.5/0.15: pulls PB up, 14 pass-gate pmos} 1040 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1350 0 0 {name=MP9 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l92 lab=X9}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l93 lab=PB}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l94 lab=VDD}
T {1.5/0.15: pulls PB up, 14 pass-gate pmos} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MN10 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l95 lab=P}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l96 lab=PB}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l98 lab=VSS}
T {1.0/0.15: drives 14 pass-gate nmos and 15 fF of wire} 240 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MP10 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l100 lab=PB}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l101 lab=P}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l102 lab=VDD}
T {2.2/0.15: rise equal to fall} 640 1530 0 0 0.2 0.2 {}
