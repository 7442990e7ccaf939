v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO band bank for one ring node: four switched binary MIM} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=N}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=S3}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=S2}
C {devices/ipin.sym} 0 -120 0 0 {name=p5 lab=S1}
C {devices/ipin.sym} 0 -100 0 0 {name=p6 lab=S0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C0 model=cap_mim_m3_1 W=1.25 L=1.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=N}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=B0}
T {1 x 1.25x1.25 MIM, 4 fF: 15 units set the band ratio near 2.0} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MS0 L=0.15 W=0.42 mult=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l3 lab=B0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l4 lab=S0}
C {devices/lab_pin.sym} 580 30 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=VSS}
T {1 x 0.42/0.15 switch: about 1 kohm x 4 fF, 4 ps, least off capacitance} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.25 L=1.25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l7 lab=N}
C {devices/lab_pin.sym} 820 30 0 0 {name=l8 lab=B1}
T {2 x 1.25x1.25 MIM, 4 fF: 15 units set the band ratio near 2.0} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MS1 L=0.15 W=0.42 mult=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l9 lab=B1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 lab=S1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l12 lab=VSS}
T {2 x 0.42/0.15 switch: about 1 kohm x 4 fF, 4 ps, least off capacitance} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C2 model=cap_mim_m3_1 W=1.25 L=1.25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l13 lab=N}
C {devices/lab_pin.sym} 300 290 0 0 {name=l14 lab=B2}
T {4 x 1.25x1.25 MIM, 4 fF: 15 units set the band ratio near 2.0} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MS2 L=0.15 W=0.42 mult=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 230 0 0 {name=l15 lab=B2}
C {devices/lab_pin.sym} 540 260 0 0 {name=l16 lab=S2}
C {devices/lab_pin.sym} 580 290 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 580 260 0 0 {name=l18 lab=VSS}
T {4 x 0.42/0.15 switch: about 1 kohm x 4 fF, 4 ps, least off capacitance} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 260 0 0 {name=C3 model=cap_mim_m3_1 W=1.25 L=1.25 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l19 lab=N}
C {devices/lab_pin.sym} 820 290 0 0 {name=l20 lab=B3}
T {8 x 1.25x1.25 MIM, 4 fF: 15 units set the band ratio near 2.0} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MS3 L=0.15 W=0.42 mult=8 nf=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l21 lab=B3}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l22 lab=S3}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l24 lab=VSS}
T {8 x 0.42/0.15 switch: about 1 kohm x 4 fF, 4 ps, least off capacitance} 1120 300 0 0 0.2 0.2 {}
