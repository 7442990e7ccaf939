v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine stage switched load of 1 units} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=N}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=N}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {0.42/0.15 x1: one minimum switch a unit keeps the RC of every unit equal} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=c}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VSS}
T {0.42/0.15 x1: MOS load unit, about 1.1 ps on a rising node at the fast corner} 720 -60 0 0 0.2 0.2 {}
