v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf_latch  Cross-coupled inverters holding P and N complementary} 0 -420 0 0 0.3 0.3 {}
T {1.0/0.15 n, 2.2/0.15 p: a fifth of the output driver, holds OUTP and OUTN apart while adding only 5 fF a side} 20 -120 0 0 0.25 0.25 {}
T {same as the other side, so both outputs see one load} 320 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -340 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -320 0 0 {name=p3 lab=P}
C {devices/iopin.sym} 0 -300 0 0 {name=p4 lab=N}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=N}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=P}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=N}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=P}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=P}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=N}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M4 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l13 lab=P}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 lab=N}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 lab=VDD}
