v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO ring stage: current-starved inverter pair with cross-coupled latch} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=INX}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=INY}
C {devices/opin.sym} 0 -80 0 0 {name=p7 lab=OUTX}
C {devices/opin.sym} 0 -60 0 0 {name=p8 lab=OUTY}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPS L=0.2 W=1.34 mult=52 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VP}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {starve 52 x 1.34/0.2: 2.6x the master diode, L=0.2 for a fast VBP against some flicker} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNS L=0.2 W=0.67 mult=52 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l5 lab=VN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=VSS}
T {starve 52 x 0.67/0.2: same current as MPS, same L} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=MPX L=0.15 W=3 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l9 lab=VP}
C {devices/lab_pin.sym} 800 0 0 0 {name=l10 lab=INX}
C {devices/lab_pin.sym} 840 30 0 0 {name=l11 lab=OUTX}
C {devices/lab_pin.sym} 840 0 0 0 {name=l12 lab=VDD}
T {3 x 3/0.15: min L, strong against the phase_rx loads, so the starve devices set the current} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNX L=0.15 W=1.5 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=OUTX}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=INX}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=VN}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {3 x 1.5/0.15: half of MPX for equal edges} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MPY L=0.15 W=3 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l17 lab=VP}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=INY}
C {devices/lab_pin.sym} 320 290 0 0 {name=l19 lab=OUTY}
C {devices/lab_pin.sym} 320 260 0 0 {name=l20 lab=VDD}
T {same as MPX} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MNY L=0.15 W=1.5 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l21 lab=OUTY}
C {devices/lab_pin.sym} 540 260 0 0 {name=l22 lab=INY}
C {devices/lab_pin.sym} 580 290 0 0 {name=l23 lab=VN}
C {devices/lab_pin.sym} 580 260 0 0 {name=l24 lab=VSS}
T {same as MNX} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 260 0 0 {name=MPLX L=0.15 W=0.84 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 800 260 0 0 {name=l26 lab=OUTY}
C {devices/lab_pin.sym} 840 290 0 0 {name=l27 lab=OUTX}
C {devices/lab_pin.sym} 840 260 0 0 {name=l28 lab=VDD}
T {latch p 3 x 0.84/0.15: weak, so the main pair flips it} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MNLX L=0.15 W=1.5 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l29 lab=OUTX}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l30 lab=OUTY}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l31 lab=VN}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l32 lab=VSS}
T {latch n 3 x 1.5/0.15: equal to MNX, so the common-mode latched state is unstable} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MPLY L=0.15 W=0.84 mult=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l33 lab=VP}
C {devices/lab_pin.sym} 280 520 0 0 {name=l34 lab=OUTX}
C {devices/lab_pin.sym} 320 550 0 0 {name=l35 lab=OUTY}
C {devices/lab_pin.sym} 320 520 0 0 {name=l36 lab=VDD}
T {same as MPLX} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=MNLY L=0.15 W=1.5 mult=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 0 {name=l37 lab=OUTY}
C {devices/lab_pin.sym} 540 520 0 0 {name=l38 lab=OUTX}
C {devices/lab_pin.sym} 580 550 0 0 {name=l39 lab=VN}
C {devices/lab_pin.sym} 580 520 0 0 {name=l40 lab=VSS}
T {same as MNLX} 600 560 0 0 0.2 0.2 {}
