v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO band bank for one ring node: six switched binary MIM units} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=N}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=S5}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=S4}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=S3}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=S2}
C {devices/ipin.sym} 0 -80 0 0 {name=p7 lab=S1}
C {devices/ipin.sym} 0 -60 0 0 {name=p8 lab=S0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=N}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=B0}
T {1 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MS0 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l3 lab=B0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4 lab=S0}
C {devices/lab_pin.sym} 580 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VSS}
T {1 x 0.42/0.15 switch: about 2 kohm x 2.6 fF, 5 ps} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=N}
C {devices/lab_pin.sym} 820 30 0 0 {name=l8 lab=B1}
T {2 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MS1 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l9 lab=B1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 lab=S1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l12 lab=VSS}
T {1 x 0.42/0.15 switch for the two units: 10 ps} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l13 lab=N}
C {devices/lab_pin.sym} 300 290 0 0 {name=l14 lab=B2}
T {4 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MS2 L=0.15 W=0.42 mult=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l15 lab=B2}
C {devices/lab_pin.sym} 540 260 0 0 {name=l16 lab=S2}
C {devices/lab_pin.sym} 580 290 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l18 lab=VSS}
T {2 x 0.42/0.15, one a pair of units: half the off capacitance that one a unit would leave} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l19 lab=N}
C {devices/lab_pin.sym} 820 290 0 0 {name=l20 lab=B3}
T {8 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MS3 L=0.15 W=0.42 mult=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l21 lab=B3}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l22 lab=S3}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l24 lab=VSS}
T {4 x 0.42/0.15, one a pair of units: half the off capacitance that one a unit would leave} 1120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l25 lab=N}
C {devices/lab_pin.sym} 300 550 0 0 {name=l26 lab=B4}
T {16 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=MS4 L=0.15 W=0.42 mult=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 0 {name=l27 lab=B4}
C {devices/lab_pin.sym} 540 520 0 0 {name=l28 lab=S4}
C {devices/lab_pin.sym} 580 550 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 580 520 0 0 {name=l30 lab=VSS}
T {8 x 0.42/0.15, one a pair of units: half the off capacitance that one a unit would leave} 600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 520 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 0 {name=l31 lab=N}
C {devices/lab_pin.sym} 820 550 0 0 {name=l32 lab=B5}
T {32 x 1 x 1 um MIM, the least the kit draws: 63 units set the band step near 4%} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MS5 L=0.15 W=0.42 mult=16 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l33 lab=B5}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l34 lab=S5}
C {devices/lab_pin.sym} 1100 550 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l36 lab=VSS}
T {16 x 0.42/0.15, one a pair of units: half the off capacitance that one a unit would leave} 1120 560 0 0 0.2 0.2 {}
