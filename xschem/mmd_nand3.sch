v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three-input NAND} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=B}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=C}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {0.84: parallel pull-up, as the inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 250 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 320 280 0 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 320 250 0 0 {name=l8 lab=VDD}
T {0.84: parallel pull-up, as the inverter} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 320 530 0 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 320 500 0 0 {name=l12 lab=VDD}
T {0.84: parallel pull-up, as the inverter} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 280 750 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 320 780 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l16 lab=VSS}
T {1.26: three in series, three times the inverter n} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
T {1.26: three in series, three times the inverter n} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M6 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 720 280 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 lab=VSS}
T {1.26: three in series, three times the inverter n} 740 290 0 0 0.2 0.2 {}
