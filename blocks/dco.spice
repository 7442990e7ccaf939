* ============================================================================
* dco.spice  Four-stage ring DCO with band bank and DAC
* ============================================================================

.include ../build/xschem/dco_stage.spice
.include ../build/xschem/dco_bank.spice
.include ../build/xschem/phase_rx.spice

.subckt dco VDD VSS IBIAS IDAC BAND3 BAND2 BAND1 BAND0 FINE9 FINE8 FINE7 FINE6
+ FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 P7 P6 P5 P4 P3 P2 P1 P0

* ----------------------------------------------------------------------------
* Base current
* ----------------------------------------------------------------------------

* 4 x 2/1 diode, 10 uA a finger at 40 uA in
XMNB   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=4
* 8 fingers: 80 uA base into the master diode
XMBASE VBP   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=8

* ----------------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------------

* 8 x 2/1 diode, 5 uA a finger
XMND   IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=8
* one finger: 5 uA
XMDIV1 VPR  IDAC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=1
* 8 x 2/1 p diode
XMPR   VPR  VPR  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 m=8
* 8 fingers: 5 uA, so VNR settles in tens of ns despite the 5 pF of DAC gates
XMDIV2 VNR  VPR  VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 m=8
* 200 units of 0.5/1: one DAC LSB is 25 nA, full scale 26 uA
XMNR   VNR  VNR  VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=200

* ----------------------------------------------------------------------------
* Thermometer decoder, FINE9..FINE6 to T15..T1
* ----------------------------------------------------------------------------

* Size 1 cells: the code is static between reference edges. T4, T8 and T12 are
* U1, FINE9 and U3 themselves.
XU1  FINE9 FINE8       VSS VSS VDD VDD U1  sky130_fd_sc_hd__or2_1
XU3  FINE9 FINE8       VSS VSS VDD VDD U3  sky130_fd_sc_hd__and2_1
XL1  FINE7 FINE6       VSS VSS VDD VDD L1  sky130_fd_sc_hd__or2_1
XL3  FINE7 FINE6       VSS VSS VDD VDD L3  sky130_fd_sc_hd__and2_1
XT1  U1 L1             VSS VSS VDD VDD T1  sky130_fd_sc_hd__or2_1
XT2  U1 FINE7          VSS VSS VDD VDD T2  sky130_fd_sc_hd__or2_1
XT3  U1 L3             VSS VSS VDD VDD T3  sky130_fd_sc_hd__or2_1
XT5  U1 L1 FINE9       VSS VSS VDD VDD T5  sky130_fd_sc_hd__a21o_1
XT6  U1 FINE7 FINE9    VSS VSS VDD VDD T6  sky130_fd_sc_hd__a21o_1
XT7  U1 L3 FINE9       VSS VSS VDD VDD T7  sky130_fd_sc_hd__a21o_1
XT9  FINE9 L1 U3       VSS VSS VDD VDD T9  sky130_fd_sc_hd__a21o_1
XT10 FINE9 FINE7 U3    VSS VSS VDD VDD T10 sky130_fd_sc_hd__a21o_1
XT11 FINE9 L3 U3       VSS VSS VDD VDD T11 sky130_fd_sc_hd__a21o_1
XT13 U3 L1             VSS VSS VDD VDD T13 sky130_fd_sc_hd__and2_1
XT14 U3 FINE7          VSS VSS VDD VDD T14 sky130_fd_sc_hd__and2_1
XT15 U3 L3             VSS VSS VDD VDD T15 sky130_fd_sc_hd__and2_1

* ----------------------------------------------------------------------------
* DAC cells into the master diode
* ----------------------------------------------------------------------------

* Every cell is made of the XMNR unit and its switch of 0.42/0.3 units in the
* same count, so the switch drop is equal in every cell and the carries match.
XDT1  DT1  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST1  VBP  T1  DT1 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT2  DT2  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST2  VBP  T2  DT2 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT3  DT3  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST3  VBP  T3  DT3 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT4  DT4  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST4  VBP  U1  DT4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT5  DT5  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST5  VBP  T5  DT5 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT6  DT6  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST6  VBP  T6  DT6 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT7  DT7  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST7  VBP  T7  DT7 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT8  DT8  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST8  VBP  FINE9 DT8 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT9  DT9  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST9  VBP  T9  DT9 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT10 DT10 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST10 VBP  T10 DT10 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT11 DT11 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST11 VBP  T11 DT11 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT12 DT12 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST12 VBP  U3  DT12 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT13 DT13 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST13 VBP  T13 DT13 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT14 DT14 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST14 VBP  T14 DT14 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDT15 DT15 VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XST15 VBP  T15 DT15 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=64
XDB5  DB5  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=32
XSB5  VBP  FINE5 DB5 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=32
XDB4  DB4  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=16
XSB4  VBP  FINE4 DB4 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=16
XDB3  DB3  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=8
XSB3  VBP  FINE3 DB3 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=8
XDB2  DB2  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=4
XSB2  VBP  FINE2 DB2 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=4
XDB1  DB1  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=2
XSB1  VBP  FINE1 DB1 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=2
XDB0  DB0  VNR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=1
XSB0  VBP  FINE0 DB0 VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 m=1

* ----------------------------------------------------------------------------
* Master bias for the starve devices
* ----------------------------------------------------------------------------

* 8 x 2/0.3 diode, 80 to 106 uA over FINE
XMPM  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 m=8
* full copy of the master current, so VBN recovers from ring kickback in about 1 ns
XMCPY VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 m=8
* 8 x 1/0.3, the NMOS starve unit, so MNS mirrors 6.5x like MPS
XMNM  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1 m=8

* ----------------------------------------------------------------------------
* Ring, P[k] rises k*T/8 after P0
* ----------------------------------------------------------------------------

* Stage sizes are in the dco_stage leaf. The crossover at the first stage makes
* the differential loop odd.
XS1 VDD VSS VBP VBN P3 P7 P0 P4 dco_stage
XS2 VDD VSS VBP VBN P0 P4 P5 P1 dco_stage
XS3 VDD VSS VBP VBN P5 P1 P2 P6 dco_stage
XS4 VDD VSS VBP VBN P2 P6 P7 P3 dco_stage

* ----------------------------------------------------------------------------
* Band bank, a switch closes when its BAND bit is low
* ----------------------------------------------------------------------------

* size 1 inverters, each drives the switch gates of 8 banks (up to 50 fF)
XIB3 BAND3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__inv_1
XIB2 BAND2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__inv_1
XIB1 BAND1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__inv_1
XIB0 BAND0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__inv_1
XK0 VSS P0 S3 S2 S1 S0 dco_bank
XK1 VSS P1 S3 S2 S1 S0 dco_bank
XK2 VSS P2 S3 S2 S1 S0 dco_bank
XK3 VSS P3 S3 S2 S1 S0 dco_bank
XK4 VSS P4 S3 S2 S1 S0 dco_bank
XK5 VSS P5 S3 S2 S1 S0 dco_bank
XK6 VSS P6 S3 S2 S1 S0 dco_bank
XK7 VSS P7 S3 S2 S1 S0 dco_bank

* ----------------------------------------------------------------------------
* Dummy phase loads, three phase_rx inputs on every phase in the loop
* ----------------------------------------------------------------------------

* P0 drives the DTC, MMD and output buffer, so it gets none. P4 drives the DTC
* and output buffer and gets one. The other phases drive the DTC and get two.
XD1A VDD VSS P1 DUM1A phase_rx
XD1B VDD VSS P1 DUM1B phase_rx
XD2A VDD VSS P2 DUM2A phase_rx
XD2B VDD VSS P2 DUM2B phase_rx
XD3A VDD VSS P3 DUM3A phase_rx
XD3B VDD VSS P3 DUM3B phase_rx
XD4A VDD VSS P4 DUM4A phase_rx
XD5A VDD VSS P5 DUM5A phase_rx
XD5B VDD VSS P5 DUM5B phase_rx
XD6A VDD VSS P6 DUM6A phase_rx
XD6B VDD VSS P6 DUM6B phase_rx
XD7A VDD VSS P7 DUM7A phase_rx
XD7B VDD VSS P7 DUM7B phase_rx

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_p0 P0 VSS 3f
Cw_p1 P1 VSS 3f
Cw_p2 P2 VSS 3f
Cw_p3 P3 VSS 3f
Cw_p4 P4 VSS 3f
Cw_p5 P5 VSS 3f
Cw_p6 P6 VSS 3f
Cw_p7 P7 VSS 3f
Cw_vbp VBP VSS 5f
Cw_vbn VBN VSS 5f

.ends dco
