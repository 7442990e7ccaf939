v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate driver for 8 units} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {1.0/0.15 x1: one finger for every 8 units keeps each gate line's recovery time equal} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
T {2.0/0.15 x1: holds the line at VDD while the loaded nodes rise} 720 -60 0 0 0.2 0.2 {}
