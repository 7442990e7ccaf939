v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase gate of one selector path} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=PK}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=PA}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=S}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=SEL}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {1.2/0.15: timing input next to Y, same place in every path} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=PA}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VSS}
T {1.2/0.15: phase two eighths earlier, already on at the edge} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=n3}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {1.2/0.15: cycle window} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=n3}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=SEL}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VSS}
T {1.2/0.15: static code select} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M5 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=PK}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=VDD}
T {0.65/0.15: holds Y high against charge sharing in the stack} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M6 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 640 200 0 0 {name=l22 lab=PA}
C {devices/lab_pin.sym} 680 230 0 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=VDD}
T {0.65/0.15: as M5} 720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l26 lab=S}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l27 lab=Y}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l28 lab=VDD}
T {0.65/0.15: as M5} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l30 lab=SEL}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l31 lab=Y}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l32 lab=VDD}
T {0.65/0.15: as M5} 1440 140 0 0 0.2 0.2 {}
