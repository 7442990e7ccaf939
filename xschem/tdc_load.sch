v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy flop input, loads an FB clock stage like a tap} 0 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
T {same as a flop input device, drain and source held high as in precharge} 240 30 0 0 0.2 0.2 {}
