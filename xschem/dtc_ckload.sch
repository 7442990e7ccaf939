v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy clock load equal to the flop clock input} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {0.65/0.15: same as the flop clock inverter} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M1p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
T {1.3/0.15: same as the flop clock inverter} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {1.0/0.15: stands for the slave gate} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VSS}
T {0.42/0.15: stands for the master hold gate} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=VDD}
T {0.65/0.15: stands for the master input gate} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 640 200 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 680 230 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=VDD}
T {0.42/0.15: stands for the slave hold gate} 720 140 0 0 0.2 0.2 {}
