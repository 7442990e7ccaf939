v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias output: cascoded PMOS current source} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} 0 -240 0 0 {name=p4 lab=VC}
C {devices/opin.sym} 0 -220 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M1 L=6 W=48 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l3 lab=PO}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l4 lab=VDD}
T {4 x 48/6 p: 4 x core current, 40 uA typical, area for mismatch} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M2 L=1 W=16 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=PO}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 420 130 0 0 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {4 x 16/1 p cascode: holds the ratio for OUT from 0.5 to 0.9 V} 460 90 0 0 0.2 0.2 {}
