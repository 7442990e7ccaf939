v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flop, rising edge, holds with the clock stopped} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=CK}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=Q}
C {devices/opin.sym} 0 -200 0 0 {name=p6 lab=QN}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {0.84: twice the n} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 280 250 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 320 280 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l8 lab=VSS}
T {0.42: local clock inverter, minimum} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 500 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 320 530 0 0 {name=l11 lab=ckp}
C {devices/lab_pin.sym} 320 500 0 0 {name=l12 lab=VDD}
T {0.84: twice the n} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l13 lab=ckp}
C {devices/lab_pin.sym} 280 750 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 320 780 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 750 0 0 {name=l16 lab=VSS}
T {0.42: local clock inverter, minimum} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
T {0.42: master gate, minimum} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 680 250 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 720 280 0 0 {name=l23 lab=m1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l24 lab=VDD}
T {0.42: master gate, minimum} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 470 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 500 0 0 {name=l26 lab=m1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l27 lab=m2}
C {devices/lab_pin.sym} 720 500 0 0 {name=l28 lab=VDD}
T {0.84: twice the n} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 0 {name=l29 lab=m2}
C {devices/lab_pin.sym} 680 750 0 0 {name=l30 lab=m1}
C {devices/lab_pin.sym} 720 780 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 750 0 0 {name=l32 lab=VSS}
T {0.42: master inverter} 740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l34 lab=m2}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l35 lab=f1}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l36 lab=VDD}
T {0.42: master keeper, minimum} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l37 lab=f1}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l39 lab=m1}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l40 lab=VDD}
T {0.42: keeper clock gate, minimum} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l41 lab=m1}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l42 lab=ckp}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l43 lab=f2}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l44 lab=VSS}
T {0.42: keeper clock gate, minimum} 1140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 750 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l45 lab=f2}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l46 lab=m2}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1120 750 0 0 {name=l48 lab=VSS}
T {0.42: master keeper, minimum} 1140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l50 lab=ckp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l51 lab=m2}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l52 lab=VSS}
T {0.6: slave gate, on the clock-to-Q path} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M11 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l53 lab=m2}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l56 lab=VDD}
T {0.6: slave gate, on the clock-to-Q path} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=MP12 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l60 lab=VDD}
T {1.2: twice the n} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MN12 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l62 lab=s1}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l64 lab=VSS}
T {0.6: drives Q, the keeper and QN} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l67 lab=f3}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l68 lab=VDD}
T {0.42: slave keeper, minimum} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 250 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l69 lab=f3}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l70 lab=ckp}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l71 lab=s1}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l72 lab=VDD}
T {0.42: keeper clock gate, minimum} 1940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l75 lab=f4}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l76 lab=VSS}
T {0.42: keeper clock gate, minimum} 1940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 750 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 720 0 0 {name=l77 lab=f4}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l78 lab=Q}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l80 lab=VSS}
T {0.42: slave keeper, minimum} 1940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=MP17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 2320 30 0 0 {name=l83 lab=QN}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l84 lab=VDD}
T {0.84: twice the n} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 250 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l85 lab=QN}
C {devices/lab_pin.sym} 2280 250 0 0 {name=l86 lab=Q}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2320 250 0 0 {name=l88 lab=VSS}
T {0.42: complement output, one gate load} 2340 290 0 0 0.2 0.2 {}
