v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NOR} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=B}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=C}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {1.5/0.15: closes twelve code latches soon after DIV rises} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VSS}
T {1.5/0.15: as M1} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {1.5/0.15: as M1} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
T {2.0/0.15: three in series, opening is not timed} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=VDD}
T {2.0/0.15: as M4} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 640 200 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 680 230 0 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=VDD}
T {2.0/0.15: as M4} 720 140 0 0 0.2 0.2 {}
