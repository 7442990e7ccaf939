v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Standard phase receiver: every P[k] load is built from this inverter} 0 -300 0 0 0.3 0.3 {}
T {1.0/0.15 n, 2.0/0.15 p: balanced edges at 3 fF input} 260 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -140 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDD}
