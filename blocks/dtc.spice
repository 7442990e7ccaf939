* ============================================================================
* dtc.spice  Phase-select and fine-delay DTC
* ============================================================================

.include ../build/xschem/phase_rx.spice
.include ../build/xschem/dtc_inv.spice
.include ../build/xschem/dtc_inv2.spice
.include ../build/xschem/dtc_finv.spice
.include ../build/xschem/dtc_fbdrv.spice
.include ../build/xschem/dtc_ckload.spice
.include ../build/xschem/dtc_nand2.spice
.include ../build/xschem/dtc_nor2.spice
.include ../build/xschem/dtc_nor3.spice
.include ../build/xschem/dtc_nand4.spice
.include ../build/xschem/dtc_fire.spice
.include ../build/xschem/dtc_domino.spice
.include ../build/xschem/dtc_dffr.spice
.include ../build/xschem/dtc_latch.spice
.include ../build/xschem/dtc_load1.spice
.include ../build/xschem/dtc_load2.spice
.include ../build/xschem/dtc_load4.spice
.include ../build/xschem/dtc_load8.spice
.include ../build/xschem/dtc_load16.spice
.include ../build/xschem/dtc_gdrv1.spice
.include ../build/xschem/dtc_gdrv2.spice
.include ../build/xschem/dtc_gdrv4.spice
.include ../build/xschem/dtc_gdrv8.spice
.include ../build/xschem/dtc_gdrv16.spice

.subckt dtc VDD VSS DIV P7 P6 P5 P4 P3 P2 P1 P0 CSEL3 CSEL2 CSEL1 CSEL0
+ FSEL7 FSEL6 FSEL5 FSEL4 FSEL3 FSEL2 FSEL1 FSEL0 FB

* ----------------------------------------------------------------------------
* Phase receivers
* ----------------------------------------------------------------------------

* Shared phase receivers
* Each receiver is the only load on its phase.
Xrx7     VDD VSS P7 pb7                           phase_rx
Xrx6     VDD VSS P6 pb6                           phase_rx
Xrx5     VDD VSS P5 pb5                           phase_rx
Xrx4     VDD VSS P4 pb4                           phase_rx
Xrx3     VDD VSS P3 pb3                           phase_rx
Xrx2     VDD VSS P2 pb2                           phase_rx
Xrx1     VDD VSS P1 pb1                           phase_rx
Xrx0     VDD VSS P0 pb0                           phase_rx

* Selector taps
* Each 1/2 tap drives four gate inputs of 8 fF.
Xpt7     VDD VSS pb7 pt7                          dtc_inv
Xpt6     VDD VSS pb6 pt6                          dtc_inv
Xpt5     VDD VSS pb5 pt5                          dtc_inv
Xpt4     VDD VSS pb4 pt4                          dtc_inv
Xpt3     VDD VSS pb3 pt3                          dtc_inv
Xpt2     VDD VSS pb2 pt2                          dtc_inv
Xpt1     VDD VSS pb1 pt1                          dtc_inv
Xpt0     VDD VSS pb0 pt0                          dtc_inv

* Flop clock taps
* Each 1/2 tap drives two flop clock inputs.
Xpc7     VDD VSS pb7 pc7                          dtc_inv
Xpc6     VDD VSS pb6 pc6                          dtc_inv
Xpc5     VDD VSS pb5 pc5                          dtc_inv
Xpc4     VDD VSS pb4 pc4                          dtc_inv
Xpc3     VDD VSS pb3 pc3                          dtc_inv
Xpc2     VDD VSS pb2 pc2                          dtc_inv
Xpc1     VDD VSS pb1 pc1                          dtc_inv
Xpc0     VDD VSS pb0 pc0                          dtc_inv

* Dummy flop clock loads
* Each dummy equals one flop clock input. P1 to P3 and P5 to P7 carry two,
* as P0 and P4 clock two window flops each.
Xck7a    VDD VSS pc7 ckd7a                        dtc_ckload
Xck7b    VDD VSS pc7 ckd7b                        dtc_ckload
Xck6a    VDD VSS pc6 ckd6a                        dtc_ckload
Xck6b    VDD VSS pc6 ckd6b                        dtc_ckload
Xck5a    VDD VSS pc5 ckd5a                        dtc_ckload
Xck5b    VDD VSS pc5 ckd5b                        dtc_ckload
Xck3a    VDD VSS pc3 ckd3a                        dtc_ckload
Xck3b    VDD VSS pc3 ckd3b                        dtc_ckload
Xck2a    VDD VSS pc2 ckd2a                        dtc_ckload
Xck2b    VDD VSS pc2 ckd2b                        dtc_ckload
Xck1a    VDD VSS pc1 ckd1a                        dtc_ckload
Xck1b    VDD VSS pc1 ckd1b                        dtc_ckload

* ----------------------------------------------------------------------------
* DIV input and cycle windows
* ----------------------------------------------------------------------------

Xdiv1    VDD VSS DIV divb                         dtc_inv      $ 1/2, light load on the divider
Xdiv2    VDD VSS divb divd                        dtc_inv2     $ 2/4, clears, windows and latches, 35 fF

* Cycle window flops
* Window k rises (k + 1) half periods after the launching P0 edge, and every
* window clears as soon as DIV falls. Each flop resolves within T/4 at
* 1.45 GHz.
Xs0      VDD VSS divd pc4 divd s0                 dtc_dffr     $ 0.15T of setup after DIV
Xs1      VDD VSS s0 pc0 divd s1                   dtc_dffr
Xs2      VDD VSS s1 pc4 divd s2                   dtc_dffr
Xs3      VDD VSS s2 pc0 divd s3                   dtc_dffr

* ----------------------------------------------------------------------------
* Code latches
* ----------------------------------------------------------------------------

* Closed from DIV rise until DIV is low, the windows have cleared and the
* shared node is precharged, which waits for FB to rise. The edge in flight
* is then past every switched load, so the codes may change under its fall.
Xen      VDD VSS divd fbc s0 en                   dtc_nor3     $ opening is not timed

* CSEL and FSEL latches
* Minimum size, because the codes settle in nanoseconds.
Xlc3     VDD VSS CSEL3 en c3 cb3                  dtc_latch
Xlc2     VDD VSS CSEL2 en c2 cb2                  dtc_latch
Xlc1     VDD VSS CSEL1 en c1 cb1                  dtc_latch
Xlc0     VDD VSS CSEL0 en c0 cb0                  dtc_latch
Xlf7     VDD VSS FSEL7 en f7 fb7                  dtc_latch
Xlf6     VDD VSS FSEL6 en f6 fb6                  dtc_latch
Xlf5     VDD VSS FSEL5 en f5 fb5                  dtc_latch
Xlf4     VDD VSS FSEL4 en f4 fb4                  dtc_latch
Xlf3     VDD VSS FSEL3 en f3 fb3                  dtc_latch
Xlf2     VDD VSS FSEL2 en f2 fb2                  dtc_latch
Xlf1     VDD VSS FSEL1 en f1 fb1                  dtc_latch
Xlf0     VDD VSS FSEL0 en f0 fb0                  dtc_latch

* ----------------------------------------------------------------------------
* CSEL decode
* ----------------------------------------------------------------------------

* Static 1/1 predecode
Xan0     VDD VSS cb1 cb0 an0                      dtc_nand2
Xan1     VDD VSS cb1 c0 an1                       dtc_nand2
Xan2     VDD VSS c1 cb0 an2                       dtc_nand2
Xan3     VDD VSS c1 c0 an3                        dtc_nand2
Xbn0     VDD VSS cb3 cb2 bn0                      dtc_nand2
Xbn1     VDD VSS cb3 c2 bn1                       dtc_nand2
Xbn2     VDD VSS c3 cb2 bn2                       dtc_nand2
Xbn3     VDD VSS c3 c2 bn3                        dtc_nand2

* One-hot select, static minimum
Xsel0    VDD VSS an0 bn0 sel0                     dtc_nor2
Xsel1    VDD VSS an1 bn0 sel1                     dtc_nor2
Xsel2    VDD VSS an2 bn0 sel2                     dtc_nor2
Xsel3    VDD VSS an3 bn0 sel3                     dtc_nor2
Xsel4    VDD VSS an0 bn1 sel4                     dtc_nor2
Xsel5    VDD VSS an1 bn1 sel5                     dtc_nor2
Xsel6    VDD VSS an2 bn1 sel6                     dtc_nor2
Xsel7    VDD VSS an3 bn1 sel7                     dtc_nor2
Xsel8    VDD VSS an0 bn2 sel8                     dtc_nor2
Xsel9    VDD VSS an1 bn2 sel9                     dtc_nor2
Xsel10   VDD VSS an2 bn2 sel10                    dtc_nor2
Xsel11   VDD VSS an3 bn2 sel11                    dtc_nor2
Xsel12   VDD VSS an0 bn3 sel12                    dtc_nor2
Xsel13   VDD VSS an1 bn3 sel13                    dtc_nor2
Xsel14   VDD VSS an2 bn3 sel14                    dtc_nor2
Xsel15   VDD VSS an3 bn3 sel15                    dtc_nor2

* ----------------------------------------------------------------------------
* Phase select
* ----------------------------------------------------------------------------

* Path gates, 1.2 stacks
* Path m fires on phase (m + 4) mod 8, qualified by the phase two eighths
* earlier, so its window may rise anywhere in the 3T/4 before that edge. The
* phase enters on the input next to Y.
Xg0      VDD VSS pt4 pt2 divd sel0 y0             dtc_nand4
Xg1      VDD VSS pt5 pt3 divd sel1 y1             dtc_nand4
Xg2      VDD VSS pt6 pt4 s0 sel2 y2               dtc_nand4
Xg3      VDD VSS pt7 pt5 s0 sel3 y3               dtc_nand4
Xg4      VDD VSS pt0 pt6 s0 sel4 y4               dtc_nand4
Xg5      VDD VSS pt1 pt7 s0 sel5 y5               dtc_nand4
Xg6      VDD VSS pt2 pt0 s1 sel6 y6               dtc_nand4
Xg7      VDD VSS pt3 pt1 s1 sel7 y7               dtc_nand4
Xg8      VDD VSS pt4 pt2 s1 sel8 y8               dtc_nand4
Xg9      VDD VSS pt5 pt3 s1 sel9 y9               dtc_nand4
Xg10     VDD VSS pt6 pt4 s2 sel10 y10             dtc_nand4
Xg11     VDD VSS pt7 pt5 s2 sel11 y11             dtc_nand4
Xg12     VDD VSS pt0 pt6 s2 sel12 y12             dtc_nand4
Xg13     VDD VSS pt1 pt7 s2 sel13 y13             dtc_nand4
Xg14     VDD VSS pt2 pt0 s3 sel14 y14             dtc_nand4
Xg15     VDD VSS pt3 pt1 s3 sel15 y15             dtc_nand4

* Shared node pull-downs, 1.5 each
Xp0      VDD VSS y0 x                             dtc_fire
Xp1      VDD VSS y1 x                             dtc_fire
Xp2      VDD VSS y2 x                             dtc_fire
Xp3      VDD VSS y3 x                             dtc_fire
Xp4      VDD VSS y4 x                             dtc_fire
Xp5      VDD VSS y5 x                             dtc_fire
Xp6      VDD VSS y6 x                             dtc_fire
Xp7      VDD VSS y7 x                             dtc_fire
Xp8      VDD VSS y8 x                             dtc_fire
Xp9      VDD VSS y9 x                             dtc_fire
Xp10     VDD VSS y10 x                            dtc_fire
Xp11     VDD VSS y11 x                            dtc_fire
Xp12     VDD VSS y12 x                            dtc_fire
Xp13     VDD VSS y13 x                            dtc_fire
Xp14     VDD VSS y14 x                            dtc_fire
Xp15     VDD VSS y15 x                            dtc_fire

* Shared node precharge
* Precharge waits until DIV is low and FB has risen, so no edge is cut short.
Xpre     VDD VSS divb fbs pren                    dtc_nand2    $ 1/1, precharge is not timed
Xdom     VDD VSS x pren fbc                       dtc_domino   $ 1.0 precharge, weak keeper

* ----------------------------------------------------------------------------
* Fine delay chain
* ----------------------------------------------------------------------------

* Chain inverters, 2.8/5.6
* The size gives 1.07 ps a unit at the fast corner. Loads sit on the odd
* nodes, which rise with FB and rest low, so every switched unit starts its
* edge from ground.
Xf0      VDD VSS fbc n0                           dtc_finv
Xf1      VDD VSS n0 n1                            dtc_finv
Xf2      VDD VSS n1 n2                            dtc_finv
Xf3      VDD VSS n2 n3                            dtc_finv
Xf4      VDD VSS n3 n4                            dtc_finv
Xf5      VDD VSS n4 n5                            dtc_finv
Xf6      VDD VSS n5 n6                            dtc_finv
Xf7      VDD VSS n6 n7                            dtc_finv
Xf8      VDD VSS n7 n8                            dtc_finv
Xf9      VDD VSS n8 n9                            dtc_finv
Xf10     VDD VSS n9 n10                           dtc_finv
Xf11     VDD VSS n10 n11                          dtc_finv
Xf12     VDD VSS n11 n12                          dtc_finv
Xf13     VDD VSS n12 n13                          dtc_finv
Xf14     VDD VSS n13 n14                          dtc_finv
Xf15     VDD VSS n14 n15                          dtc_finv
Xf16     VDD VSS n15 n16                          dtc_finv

* FB driver and sense
Xfb      VDD VSS n16 FB                           dtc_fbdrv    $ 3/6 into two receivers and wire
Xfs1     VDD VSS FB fbn                           dtc_inv      $ 1/2 sense of FB
Xfs2     VDD VSS fbn fbs                          dtc_inv      $ 1/2, fan-out of about three

* Gate drivers, sized to their units
* Each rising node kicks its switch gates up through the channel, and a line
* that recovers more slowly lets its units pass a higher level, so every line
* must recover alike.
Xd7      VDD VSS fb7 g7                           dtc_gdrv16   $ 16 x 1/2 for 128 units
Xd6      VDD VSS fb6 g6                           dtc_gdrv8    $ 8 x 1/2 for 64 units
Xd5      VDD VSS fb5 g5                           dtc_gdrv4    $ 4 x 1/2 for 32 units
Xd4      VDD VSS fb4 g4                           dtc_gdrv2    $ 2 x 1/2 for 16 units
Xd3      VDD VSS fb3 g3                           dtc_gdrv1    $ 1 x 1/2 for 8 units
Xd2      VDD VSS fb2 g2                           dtc_gdrv1    $ 1 x 1/2 for 4 units
Xd1      VDD VSS fb1 g1                           dtc_gdrv1    $ 1 x 1/2 for 2 units
Xd0      VDD VSS fb0 g0                           dtc_gdrv1    $ 1 x 1/2 for 1 unit

* Every bit from 3 up is spread evenly over the eight rising nodes. A load
* early in the chain slows every later edge a little and so weighs more than
* the same load near FB, and spreading gives each bit the same mix of places.
* A unit is a 0.42/0.15 switch into a 0.42/0.15 MOS load.

* Bit 7, 16 units a place
Xb7a     n1 g7 VSS                                dtc_load16
Xb7b     n3 g7 VSS                                dtc_load16
Xb7c     n5 g7 VSS                                dtc_load16
Xb7d     n7 g7 VSS                                dtc_load16
Xb7e     n9 g7 VSS                                dtc_load16
Xb7f     n11 g7 VSS                               dtc_load16
Xb7g     n13 g7 VSS                               dtc_load16
Xb7h     n15 g7 VSS                               dtc_load16

* Bit 6, 8 units a place
Xb6a     n1 g6 VSS                                dtc_load8
Xb6b     n3 g6 VSS                                dtc_load8
Xb6c     n5 g6 VSS                                dtc_load8
Xb6d     n7 g6 VSS                                dtc_load8
Xb6e     n9 g6 VSS                                dtc_load8
Xb6f     n11 g6 VSS                               dtc_load8
Xb6g     n13 g6 VSS                               dtc_load8
Xb6h     n15 g6 VSS                               dtc_load8

* Bit 5, 4 units a place
Xb5a     n1 g5 VSS                                dtc_load4
Xb5b     n3 g5 VSS                                dtc_load4
Xb5c     n5 g5 VSS                                dtc_load4
Xb5d     n7 g5 VSS                                dtc_load4
Xb5e     n9 g5 VSS                                dtc_load4
Xb5f     n11 g5 VSS                               dtc_load4
Xb5g     n13 g5 VSS                               dtc_load4
Xb5h     n15 g5 VSS                               dtc_load4

* Bit 4, 2 units a place
Xb4a     n1 g4 VSS                                dtc_load2
Xb4b     n3 g4 VSS                                dtc_load2
Xb4c     n5 g4 VSS                                dtc_load2
Xb4d     n7 g4 VSS                                dtc_load2
Xb4e     n9 g4 VSS                                dtc_load2
Xb4f     n11 g4 VSS                               dtc_load2
Xb4g     n13 g4 VSS                               dtc_load2
Xb4h     n15 g4 VSS                               dtc_load2

* Bit 3, 1 unit a place
Xb3a     n1 g3 VSS                                dtc_load1
Xb3b     n3 g3 VSS                                dtc_load1
Xb3c     n5 g3 VSS                                dtc_load1
Xb3d     n7 g3 VSS                                dtc_load1
Xb3e     n9 g3 VSS                                dtc_load1
Xb3f     n11 g3 VSS                               dtc_load1
Xb3g     n13 g3 VSS                               dtc_load1
Xb3h     n15 g3 VSS                               dtc_load1

* Bits 2 to 0
* One unit a place, on places whose mean weight matches the whole chain.
Xb2a     n1 g2 VSS                                dtc_load1
Xb2b     n5 g2 VSS                                dtc_load1
Xb2c     n11 g2 VSS                               dtc_load1
Xb2d     n15 g2 VSS                               dtc_load1
Xb1a     n7 g1 VSS                                dtc_load1
Xb1b     n13 g1 VSS                               dtc_load1
Xb0      n9 g0 VSS                                dtc_load1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_x      x      VSS 8f
Cw_fbc    fbc    VSS 2f
Cw_divd   divd   VSS 8f
Cw_FB     FB     VSS 4f
Cw_en     en     VSS 6f
Cw_s0     s0     VSS 4f
Cw_s1     s1     VSS 4f
Cw_s2     s2     VSS 4f
Cw_s3     s3     VSS 3f
Cw_pt7    pt7    VSS 4f
Cw_pt6    pt6    VSS 4f
Cw_pt5    pt5    VSS 4f
Cw_pt4    pt4    VSS 4f
Cw_pt3    pt3    VSS 4f
Cw_pt2    pt2    VSS 4f
Cw_pt1    pt1    VSS 4f
Cw_pt0    pt0    VSS 4f
Cw_pb7    pb7    VSS 2f
Cw_pb6    pb6    VSS 2f
Cw_pb5    pb5    VSS 2f
Cw_pb4    pb4    VSS 2f
Cw_pb3    pb3    VSS 2f
Cw_pb2    pb2    VSS 2f
Cw_pb1    pb1    VSS 2f
Cw_pb0    pb0    VSS 2f

.ends dtc
