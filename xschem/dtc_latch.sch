v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Code latch, transparent while EN is high} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {0.42/0.15: local enable inverter} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M1p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
T {0.84/0.15: twice n} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {0.42/0.15: input gate, code settles in ns} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
T {0.42/0.15: input gate, code settles in ns} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {0.65/0.15: latch core} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M3p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 640 200 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 680 230 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=VDD}
T {1.3/0.15: twice n} 720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M4n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l25 lab=Q}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l28 lab=VSS}
T {0.65/0.15: latch core} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=M4p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l32 lab=VDD}
T {1.3/0.15: twice n} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {0.42/0.15: hold gate, minimum} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=M5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 370 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 640 400 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 680 430 0 0 {name=l39 lab=Q}
C {devices/lab_pin.sym} 680 400 0 0 {name=l40 lab=VDD}
T {0.42/0.15: hold gate, minimum} 720 340 0 0 0.2 0.2 {}
