v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Single-ended to pseudo-differential, used on REF and FB alike} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=YA}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=YB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MTN L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=AD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {0.6 pass gate, always on: delays YA by about one MNX stage} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MTP L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=AD}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VDD}
T {0.6, pairs with MTN} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNA L=0.15 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l9 lab=YA}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=AD}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {1.4/0.15: drives one stage input} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPA L=0.15 W=3.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l14 lab=AD}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l15 lab=YA}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l16 lab=VDD}
T {3.4/0.15: rise equal to fall} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=X}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
T {minimum: makes the in-phase side} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MPX L=0.15 W=0.9 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 350 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 620 380 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l24 lab=VDD}
T {0.9/0.15: rise equal to fall} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNB L=0.15 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l25 lab=YB}
C {devices/lab_pin.sym} 980 350 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l28 lab=VSS}
T {same as MNA} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=MPB L=0.15 W=3.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l31 lab=YB}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l32 lab=VDD}
T {same as MPA} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNC1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=YB}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=YA}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=VSS}
T {0.6/0.15 coupler: stronger than in the stage, pulls YB in step with YA} 240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPC1 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=YA}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=YB}
C {devices/lab_pin.sym} 620 600 0 0 {name=l40 lab=VDD}
T {1.2/0.15 coupler} 640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNC2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l41 lab=YA}
C {devices/lab_pin.sym} 980 600 0 0 {name=l42 lab=YB}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l44 lab=VSS}
T {same as MNC1} 1040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPC2 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 lab=YB}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l47 lab=YA}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l48 lab=VDD}
T {same as MPC1} 1440 530 0 0 0.2 0.2 {}
