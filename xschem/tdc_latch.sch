v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pulsed retiming latch, output inverted from its input} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=P}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=PB}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=D}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {minimum pass gate: writes 3 fF within the pulse} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=D}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VDD}
T {minimum, passes the high level} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {0.42/0.15 output: drives a logic input and wire} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l15 lab=Q}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l16 lab=VDD}
T {0.84/0.15: balanced edges} 1440 30 0 0 0.2 0.2 {}
