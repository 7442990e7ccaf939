v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC rising-edge flop, QN is the dynamic third stage} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=CK}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=QN}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {1.0: two in series, X settles within T/4} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 320 280 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 320 250 0 0 {name=l8 lab=VDD}
T {1.0: matches M1 in the stack} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 320 530 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 0 {name=l12 lab=VSS}
T {0.5: single device, balances the p stack} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M4 L=0.15 W=0.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 750 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 320 780 0 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 320 750 0 0 {name=l16 lab=VDD}
T {0.7: precharge within half of T at 1.45 GHz} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=n2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
T {1.6: Y falls well ahead of QN to keep the QN dip small} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M6 L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 720 280 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 lab=VSS}
T {1.6: same as M5 in the stack} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l26 lab=Y}
C {devices/lab_pin.sym} 720 530 0 0 {name=l27 lab=QN}
C {devices/lab_pin.sym} 720 500 0 0 {name=l28 lab=VDD}
T {1.2: drives QN, the output inverter and one gate} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=l29 lab=QN}
C {devices/lab_pin.sym} 680 750 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 720 780 0 0 {name=l31 lab=n3}
C {devices/lab_pin.sym} 720 750 0 0 {name=l32 lab=VSS}
T {1.0: QN falls within 60 ps at slow, the dip while Y falls stays under 0.2 V} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l33 lab=n3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l36 lab=VSS}
T {1.0: same as M8 in the stack} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MP10 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l38 lab=QN}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l39 lab=Q}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l40 lab=VDD}
T {1.2: twice the n for equal edges} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MN10 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l42 lab=QN}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l44 lab=VSS}
T {0.6: output inverter, fanout of about three} 1140 540 0 0 0.2 0.2 {}
