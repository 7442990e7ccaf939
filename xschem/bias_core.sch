v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias core: beta multiplier with cascoded mirror, cascode bias and start-up} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=PG}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=VC}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=6 W=48 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l3 lab=PA}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l4 lab=VDD}
T {48/6 p: area for 1% current mismatch, L=6 matches the output mirror} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M4 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=PA}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=VC}
C {devices/lab_pin.sym} 420 130 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=VDD}
T {16/1 p cascode: same density as the output cascodes} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M1 L=12 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 380 300 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 420 330 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l12 lab=VSS}
T {12/12 n diode: unit of the beta multiplier, area for mismatch} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M5 L=6 W=48 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l16 lab=VDD}
T {48/6 p: 1:1 with M3} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M6 L=1 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 880 100 0 0 {name=l18 lab=VC}
C {devices/lab_pin.sym} 920 130 0 0 {name=l19 lab=PG}
C {devices/lab_pin.sym} 920 100 0 0 {name=l20 lab=VDD}
T {16/1 p cascode: drain is the mirror gate (low-voltage cascode)} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M2 L=12 W=12 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l21 lab=PG}
C {devices/lab_pin.sym} 880 300 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 920 330 0 0 {name=l23 lab=S}
C {devices/lab_pin.sym} 920 300 0 0 {name=l24 lab=VSS}
T {4 x 12/12 n: K=4 against M1} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 920 500 0 0 {name=R1 W=1.5 L=188 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 470 0 0 {name=l25 lab=RS}
C {devices/lab_pin.sym} 920 530 0 0 {name=l26 lab=VSS}
T {generic poly 1.5 x 188 (6 k, +0.09%/K) in series with M14: 10 uA core} 980 490 0 0 0.2 0.2 {}
T {I ~ 1/(beta R^2): the two rise with T by more than beta falls, so the core current falls about 10% from -40 to 125 C, as the ring at a fixed current speeds up} 980 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l29 lab=VC}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l30 lab=VC}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l31 lab=VDD}
T {1/4 p diode: VC leaves the mirror devices 0.2 V above saturation} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l32 lab=VC}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l35 lab=VSS}
T {2/4 n: half of M1, 3 to 5 uA for the cascode bias (triode at ss)} 1460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=M9 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l39 lab=VDD}
T {0.42/10 p: weak pull-up, 0.8 to 1.6 uA once running (L above 10 hits a bin with negative Pclm at ss)} 1960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l40 lab=X}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l41 lab=A}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l43 lab=VSS}
T {1/1 n: senses core current, holds X near VSS when running} 1960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l44 lab=PG}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l47 lab=VSS}
T {1/1 n start-up: pulls the mirror gate low while X is high} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M12 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l48 lab=VC}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l49 lab=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l51 lab=VSS}
T {1/1 n start-up: pulls the cascode gate low, M8 is off at zero current} 2460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -100 0 0 {name=M13 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l53 lab=PG}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l55 lab=VDD}
T {10/10 p MOS capacitor (about 1 pF): holds the mirror gate to VDD} 2960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M14 L=4.2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l56 lab=S}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l58 lab=RS}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l59 lab=VSS}
T {3/4.2 n in triode, gate on VDD: its mobility sets the temperature slope, area for mismatch} 1460 490 0 0 0.2 0.2 {}
