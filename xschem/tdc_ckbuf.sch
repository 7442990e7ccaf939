v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CKR buffer to the logic} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {minimum: same input as the retiming delay} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VDD}
T {0.84: rise equal to fall} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {1.0/0.15: drives the logic clock tree input and wire} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MP2 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l16 lab=VDD}
T {2.2/0.15: rise equal to fall} 1440 30 0 0 0.2 0.2 {}
