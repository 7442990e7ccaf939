v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential delay stage, line and FB clock path} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=B}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=YA}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=YB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNA L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=YA}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {2.0/0.15 in 2 fingers: sets the 33 ps step, shared drain halves self-load} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPA L=0.15 W=5.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=YA}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VDD}
T {5.0/0.15 in 2 fingers: rise equal to fall} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNB L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l9 lab=YB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {same as MNA: the complement line} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPB L=0.15 W=5.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l15 lab=YB}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l16 lab=VDD}
T {same as MPA} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=YB}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=YA}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
T {0.42/0.15 coupler: minimum, holds YA and YB in step and slows the stage little} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MPC1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 350 0 0 {name=l22 lab=YA}
C {devices/lab_pin.sym} 620 380 0 0 {name=l23 lab=YB}
C {devices/lab_pin.sym} 620 350 0 0 {name=l24 lab=VDD}
T {0.42/0.15 coupler} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 350 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l25 lab=YA}
C {devices/lab_pin.sym} 980 350 0 0 {name=l26 lab=YB}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l28 lab=VSS}
T {same as MNC1} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=MPC2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l30 lab=YB}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l31 lab=YA}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l32 lab=VDD}
T {same as MPC1} 1440 280 0 0 0.2 0.2 {}
