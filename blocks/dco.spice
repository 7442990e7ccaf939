* ============================================================================
* dco.spice  Four-stage ring DCO with band bank and DAC
* ============================================================================

.include ../build/xschem/dco_stage.spice
.include ../build/xschem/dco_bank.spice
.include ../build/xschem/phase_rx.spice

.subckt dco VDD VSS IBIAS IDAC BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 FINE9 FINE8
+ FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 P7 P6 P5 P4 P3 P2 P1 P0 RESETB

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* The shorts stay closed about 0.8 us past RESETB's release, through 2 Mohm
* and 0.6 pF, because a release soon after power-up would otherwise leave
* the filters holding the bias block's start-up overshoot.
XRD    RESETB RDL VSS sky130_fd_pr__res_xhigh_po_0p35 L=350
XCD    RDL    VSS sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1

* size 1: drives both filter shorts
XIRST  RDL VSS VSS VDD VDD RESET sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Base current
* ----------------------------------------------------------------------------

* 4 x 8/4 diode, 10 uA a finger at 40 uA in, area for flicker and mismatch
XMNB   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=4

* Base filter: 4 Mohm into the MIM capacitor and the base gates, about 3 pF,
* corner near 12 kHz. The short holds NB on IBIAS during reset, so the base
* current follows the bias block's own start-up.
XRB1   IBIAS NBM VSS sky130_fd_pr__res_xhigh_po_0p35 L=350
XRB2   NBM   NB  VSS sky130_fd_pr__res_xhigh_po_0p35 L=350
XCB    NB    VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XSB    IBIAS RESET NB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1

* 40 x 8/4: 400 uA base, so the top band reaches 800 MHz at slow and cold.
* The area sets the flicker noise that the base filter cannot remove.
XMBASE VBP   NB    VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 m=40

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
* 30 units of 0.5/1: one DAC LSB is 167 nA, full scale 171 uA against the 400 uA
* base, so that FINE spans 2.5 band steps at slow and cold and its step stays
* under 180 kHz at the fast corner
XMNR   VNR  VNR  VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=30

* Reference filter: 2 Mohm into the 4 pF of DAC source gates, corner near
* 20 kHz, shorted during reset like the base filter
XRN    VNR  VNF  VSS sky130_fd_pr__res_xhigh_po_0p35 L=350
XSN    VNR  RESET VNF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 m=1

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
* DAC cells, steered between the master diode and VDD
* ----------------------------------------------------------------------------

* Every cell current flows at all times and a switch pair steers it, so no
* node is discharged and recharged when a bit changes. The cascode keeps the
* source's drain and VNR still while the switch node moves by about 0.2 V.
* The dummy on VBP has its drain and source shorted and is gated by the
* complement, so it returns the gate charge that the VBP switch takes.

* complements, size 1: each drives two 0.42/0.15 gates and one dummy
XNT1   T1    VSS VSS VDD VDD N1   sky130_fd_sc_hd__inv_1
XNT2   T2    VSS VSS VDD VDD N2   sky130_fd_sc_hd__inv_1
XNT3   T3    VSS VSS VDD VDD N3   sky130_fd_sc_hd__inv_1
XNT4   U1    VSS VSS VDD VDD N4   sky130_fd_sc_hd__inv_1
XNT5   T5    VSS VSS VDD VDD N5   sky130_fd_sc_hd__inv_1
XNT6   T6    VSS VSS VDD VDD N6   sky130_fd_sc_hd__inv_1
XNT7   T7    VSS VSS VDD VDD N7   sky130_fd_sc_hd__inv_1
XNT8   FINE9 VSS VSS VDD VDD N8   sky130_fd_sc_hd__inv_1
XNT9   T9    VSS VSS VDD VDD N9   sky130_fd_sc_hd__inv_1
XNT10  T10   VSS VSS VDD VDD N10  sky130_fd_sc_hd__inv_1
XNT11  T11   VSS VSS VDD VDD N11  sky130_fd_sc_hd__inv_1
XNT12  U3    VSS VSS VDD VDD N12  sky130_fd_sc_hd__inv_1
XNT13  T13   VSS VSS VDD VDD N13  sky130_fd_sc_hd__inv_1
XNT14  T14   VSS VSS VDD VDD N14  sky130_fd_sc_hd__inv_1
XNT15  T15   VSS VSS VDD VDD N15  sky130_fd_sc_hd__inv_1
XNB5   FINE5 VSS VSS VDD VDD NB5  sky130_fd_sc_hd__inv_1
XNB4   FINE4 VSS VSS VDD VDD NB4  sky130_fd_sc_hd__inv_1
XNB3   FINE3 VSS VSS VDD VDD NB3  sky130_fd_sc_hd__inv_1
XNB2   FINE2 VSS VSS VDD VDD NB2  sky130_fd_sc_hd__inv_1
XNB1   FINE1 VSS VSS VDD VDD NB1  sky130_fd_sc_hd__inv_1
XNB0   FINE0 VSS VSS VDD VDD NB0  sky130_fd_sc_hd__inv_1

* sources: the XMNR unit in the cell's count, on the filtered VNF
* cascodes: low-Vt 3/0.15 a 8 units, gate on VBN, which leaves the source
*   210 mV at slow, 1.71 V, -40 C where standard 0.42/0.15 units left 63 mV
* switches: 2 x 0.42/0.15, enough for 4 uA with 10 mV of drop
* dummies: 1 x 0.42/0.15, half the switch, both ends on VBP
XCT1   DS1 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT1   DT1  VBN DS1   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT1   VBP  T1    DT1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT1   VDD  N1    DT1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT1   VBP  N1    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT2   DS2 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT2   DT2  VBN DS2   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT2   VBP  T2    DT2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT2   VDD  N2    DT2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT2   VBP  N2    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT3   DS3 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT3   DT3  VBN DS3   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT3   VBP  T3    DT3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT3   VDD  N3    DT3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT3   VBP  N3    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT4   DS4 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT4   DT4  VBN DS4   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT4   VBP  U1    DT4  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT4   VDD  N4    DT4  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT4   VBP  N4    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT5   DS5 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT5   DT5  VBN DS5   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT5   VBP  T5    DT5  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT5   VDD  N5    DT5  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT5   VBP  N5    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT6   DS6 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT6   DT6  VBN DS6   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT6   VBP  T6    DT6  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT6   VDD  N6    DT6  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT6   VBP  N6    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT7   DS7 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT7   DT7  VBN DS7   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT7   VBP  T7    DT7  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT7   VDD  N7    DT7  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT7   VBP  N7    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT8   DS8 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT8   DT8  VBN DS8   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT8   VBP  FINE9 DT8  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT8   VDD  N8    DT8  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT8   VBP  N8    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT9   DS9 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT9   DT9  VBN DS9   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT9   VBP  T9    DT9  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT9   VDD  N9    DT9  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT9   VBP  N9    VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT10  DS10 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT10  DT10 VBN DS10  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT10  VBP  T10   DT10 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT10  VDD  N10   DT10 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT10  VBP  N10   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT11  DS11 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT11  DT11 VBN DS11  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT11  VBP  T11   DT11 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT11  VDD  N11   DT11 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT11  VBP  N11   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT12  DS12 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT12  DT12 VBN DS12  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT12  VBP  U3    DT12 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT12  VDD  N12   DT12 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT12  VBP  N12   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT13  DS13 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT13  DT13 VBN DS13  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT13  VBP  T13   DT13 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT13  VDD  N13   DT13 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT13  VBP  N13   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT14  DS14 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT14  DT14 VBN DS14  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT14  VBP  T14   DT14 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT14  VDD  N14   DT14 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT14  VBP  N14   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCT15  DS15 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=64
XKT15  DT15 VBN DS15  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=8
XPT15  VBP  T15   DT15 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQT15  VDD  N15   DT15 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWT15  VBP  N15   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB5   DSB5 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=32
XKB5   DB5  VBN DSB5  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=4
XPB5   VBP  FINE5 DB5  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB5   VDD  NB5   DB5  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB5   VBP  NB5   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB4   DSB4 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=16
XKB4   DB4  VBN DSB4  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=2
XPB4   VBP  FINE4 DB4  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB4   VDD  NB4   DB4  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB4   VBP  NB4   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB3   DSB3 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=8
XKB3   DB3  VBN DSB3  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=1
XPB3   VBP  FINE3 DB3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB3   VDD  NB3   DB3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB3   VBP  NB3   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB2   DSB2 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=4
XKB2   DB2  VBN DSB2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=1
XPB2   VBP  FINE2 DB2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB2   VDD  NB2   DB2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB2   VBP  NB2   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB1   DSB1 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=2
XKB1   DB1  VBN DSB1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=1
XPB1   VBP  FINE1 DB1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB1   VDD  NB1   DB1  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB1   VBP  NB1   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1
XCB0   DSB0 VNF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 m=1
XKB0   DB0  VBN DSB0  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 m=1
XPB0   VBP  FINE0 DB0  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XQB0   VDD  NB0   DB0  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=2
XWB0   VBP  NB0   VBP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 m=1

* ----------------------------------------------------------------------------
* Master bias for the starve devices
* ----------------------------------------------------------------------------

* 20 x 1.34/0.2 diode, 400 to 600 uA over FINE: short L for a fast VBP
XMPM  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=1.34 m=20
* full copy of the master current, so VBN follows VBP within about 0.2 ns
XMCPY VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=0.2 W=1.34 m=20
* 20 x 0.67/0.2, the NMOS starve unit, so MNS mirrors 2.6x like MPS. A longer
* diode cut its flicker noise but moved VBN against the starve devices over
* temperature (note on the DCO bias noise).
XMNM  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=0.2 W=0.67 m=20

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

* size 1 inverters: the code is static while the bank's gates settle
XIB5 BAND5 VSS VSS VDD VDD S5 sky130_fd_sc_hd__inv_1
XIB4 BAND4 VSS VSS VDD VDD S4 sky130_fd_sc_hd__inv_1
XIB3 BAND3 VSS VSS VDD VDD S3 sky130_fd_sc_hd__inv_1
XIB2 BAND2 VSS VSS VDD VDD S2 sky130_fd_sc_hd__inv_1
XIB1 BAND1 VSS VSS VDD VDD S1 sky130_fd_sc_hd__inv_1
XIB0 BAND0 VSS VSS VDD VDD S0 sky130_fd_sc_hd__inv_1
XK0 VSS P0 S5 S4 S3 S2 S1 S0 dco_bank
XK1 VSS P1 S5 S4 S3 S2 S1 S0 dco_bank
XK2 VSS P2 S5 S4 S3 S2 S1 S0 dco_bank
XK3 VSS P3 S5 S4 S3 S2 S1 S0 dco_bank
XK4 VSS P4 S5 S4 S3 S2 S1 S0 dco_bank
XK5 VSS P5 S5 S4 S3 S2 S1 S0 dco_bank
XK6 VSS P6 S5 S4 S3 S2 S1 S0 dco_bank
XK7 VSS P7 S5 S4 S3 S2 S1 S0 dco_bank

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
