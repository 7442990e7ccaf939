v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock driver for the five TSPC flops} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {4.0: twice the n for equal edges} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} 280 250 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 320 280 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 0 {name=l8 lab=VSS}
T {2.0: drives six TSPC clocks, about 55 fF, at fanout 5} 340 290 0 0 0.2 0.2 {}
