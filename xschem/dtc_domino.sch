v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Precharge, keeper and output of the phase-select node} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=X}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=PREN}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=FBC}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PREN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {1.0/0.15: restores X within 100 ps after FB} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 lab=FBC}
C {devices/lab_pin.sym} 680 30 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l8 lab=VDD}
T {0.42/0.5: weak keeper, loses to one stack by 10 to 1} 720 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=FBC}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 lab=X}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l12 lab=VSS}
T {1.5/0.15: drives the fine chain input} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=M4 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l15 lab=FBC}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l16 lab=VDD}
T {3.0/0.15: FBC rise is the timing edge} 1440 -60 0 0 0.2 0.2 {}
