v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense-amplifier flop on a differential tap, NAND set-reset latch} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 0 -100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=T}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {0.8/0.15 tail: regeneration well under the step} 240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 lab=P1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 620 130 0 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 lab=VSS}
T {0.42/0.15 input: small load on the tap and little kickback} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l9 lab=P2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l12 lab=VSS}
T {0.42/0.15 input: same as M2} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l13 lab=SN}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l14 lab=SP}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l15 lab=P1}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l16 lab=VSS}
T {0.6/0.15 latch nmos: fast regeneration} 1440 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=M5 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 320 0 0 {name=l17 lab=SP}
C {devices/lab_pin.sym} 180 350 0 0 {name=l18 lab=SN}
C {devices/lab_pin.sym} 220 380 0 0 {name=l19 lab=P2}
C {devices/lab_pin.sym} 220 350 0 0 {name=l20 lab=VSS}
T {0.6/0.15 latch nmos: same as M4} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=M6 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 350 0 0 {name=l22 lab=SP}
C {devices/lab_pin.sym} 620 380 0 0 {name=l23 lab=SN}
C {devices/lab_pin.sym} 620 350 0 0 {name=l24 lab=VDD}
T {0.6/0.15 latch pmos: restores the high side} 640 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 980 350 0 0 {name=l26 lab=SN}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l27 lab=SP}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l28 lab=VDD}
T {0.6/0.15 latch pmos: same as M6} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 350 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l30 lab=CK}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l31 lab=SN}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l32 lab=VDD}
T {minimum precharge: 5 ns is ample} 1440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=SP}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=VDD}
T {minimum precharge} 240 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M12 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 580 600 0 0 {name=l38 lab=SN}
C {devices/lab_pin.sym} 620 630 0 0 {name=l39 lab=A1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l40 lab=VSS}
T {0.6 NAND stack: loads SN like SP, sets Q in 50 ps} 640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l41 lab=A1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l42 lab=QB}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l44 lab=VSS}
T {0.6, same as the upper device of the stack} 1040 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l46 lab=SN}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l47 lab=Q}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l48 lab=VDD}
T {minimum, sets Q} 1440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 820 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 180 850 0 0 {name=l50 lab=QB}
C {devices/lab_pin.sym} 220 880 0 0 {name=l51 lab=Q}
C {devices/lab_pin.sym} 220 850 0 0 {name=l52 lab=VDD}
T {minimum, holds Q} 240 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=M16 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l53 lab=QB}
C {devices/lab_pin.sym} 580 850 0 0 {name=l54 lab=SP}
C {devices/lab_pin.sym} 620 880 0 0 {name=l55 lab=A2}
C {devices/lab_pin.sym} 620 850 0 0 {name=l56 lab=VSS}
T {0.6, mirror of M12} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=M17 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l57 lab=A2}
C {devices/lab_pin.sym} 980 850 0 0 {name=l58 lab=Q}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l60 lab=VSS}
T {0.6, same as the upper device of the stack} 1040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 820 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1380 850 0 0 {name=l62 lab=SP}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l63 lab=QB}
C {devices/lab_pin.sym} 1420 850 0 0 {name=l64 lab=VDD}
T {minimum, sets QB} 1440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l67 lab=QB}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l68 lab=VDD}
T {minimum, holds QB} 240 1030 0 0 0.2 0.2 {}
