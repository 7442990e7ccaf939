v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rising-edge flop with active-low clear} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=CK}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=RN}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VSS}
T {0.65/0.15: clock inverter, matched by dtc_ckload} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M1p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
T {1.3/0.15: twice n} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M2n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {0.65/0.15: master input gate} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M2p L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=CK}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=D}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
T {0.65/0.15: master input gate} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 320 230 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 0 {name=l20 lab=VSS}
T {0.65/0.15: master} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=M3p L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 640 200 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 680 230 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 680 200 0 0 {name=l24 lab=VDD}
T {1.3/0.15: master} 720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 200 0 0 {name=M4n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l25 lab=c}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l28 lab=VSS}
T {1.0/0.15: drives the slave gate} 1080 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=M4p L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l30 lab=b}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l31 lab=c}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l32 lab=VDD}
T {2.0/0.15: twice n} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 280 400 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 320 430 0 0 {name=l35 lab=a}
C {devices/lab_pin.sym} 320 400 0 0 {name=l36 lab=VSS}
T {0.42/0.15: master hold, minimum} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 400 0 0 {name=M5p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 370 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 640 400 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 680 430 0 0 {name=l39 lab=c}
C {devices/lab_pin.sym} 680 400 0 0 {name=l40 lab=VDD}
T {0.42/0.15: master hold, minimum} 720 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 400 0 0 {name=M6n L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l43 lab=sl}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l44 lab=VSS}
T {1.0/0.15: slave gate, n side driven by CK itself to save a stage} 1080 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 400 0 0 {name=M6p L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l45 lab=sl}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l47 lab=c}
C {devices/lab_pin.sym} 1400 400 0 0 {name=l48 lab=VDD}
T {1.0/0.15: slave gate, n side driven by CK itself to save a stage} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M7a L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l49 lab=e}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 lab=sl}
C {devices/lab_pin.sym} 320 630 0 0 {name=l51 lab=n7}
C {devices/lab_pin.sym} 320 600 0 0 {name=l52 lab=VSS}
T {1.5/0.15: slave NAND with clear, on the clock-to-Q path} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=M7b L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 0 {name=l53 lab=n7}
C {devices/lab_pin.sym} 640 600 0 0 {name=l54 lab=RN}
C {devices/lab_pin.sym} 680 630 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 680 600 0 0 {name=l56 lab=VSS}
T {1.5/0.15: clear input} 720 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 600 0 0 {name=M7c L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l58 lab=sl}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l59 lab=e}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l60 lab=VDD}
T {1.0/0.15: slave NAND} 1080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 600 0 0 {name=M7d L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l62 lab=RN}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l63 lab=e}
C {devices/lab_pin.sym} 1400 600 0 0 {name=l64 lab=VDD}
T {1.0/0.15: clear input} 1440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M8n L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 280 800 0 0 {name=l66 lab=e}
C {devices/lab_pin.sym} 320 830 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l68 lab=VSS}
T {1.5/0.15: Q drives four gates, 10 fF} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 800 0 0 {name=M8p L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 640 800 0 0 {name=l70 lab=e}
C {devices/lab_pin.sym} 680 830 0 0 {name=l71 lab=Q}
C {devices/lab_pin.sym} 680 800 0 0 {name=l72 lab=VDD}
T {3.0/0.15: Q rise opens the window} 720 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 800 0 0 {name=M9n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l73 lab=Q}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l75 lab=sl}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l76 lab=VSS}
T {0.42/0.15: slave hold, minimum} 1080 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 800 0 0 {name=M9p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l77 lab=sl}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l78 lab=CK}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l79 lab=Q}
C {devices/lab_pin.sym} 1400 800 0 0 {name=l80 lab=VDD}
T {0.42/0.15: slave hold, minimum} 1440 740 0 0 0.2 0.2 {}
