* ============================================================================
* outbuf.spice  Differential output buffer from P0 and P4
* ============================================================================

.include ../build/xschem/phase_rx.spice
.include ../build/xschem/outbuf_chain.spice
.include ../build/xschem/outbuf_midlatch.spice
.include ../build/xschem/outbuf_latch.spice

.subckt outbuf VDD VSS INP INN OUTP OUTN

* Phase receivers
* Each is the same load as every other phase tap.
Xrx_p     VDD VSS INP  rxp           phase_rx
Xrx_n     VDD VSS INN  rxn           phase_rx

* Tapered drivers, 2/4.4 then 5/12
* Fanouts of 2 and 3.7 drive 100 fF. Receiver and chain make three
* inversions, so the INN side drives OUTP.
Xdrv_p    VDD VSS rxn  midp  OUTP    outbuf_chain
Xdrv_n    VDD VSS rxp  midn  OUTN    outbuf_chain

* Complementary latches
* The midpoint latch does the skew correction. It matches the first stage,
* so each midpoint edge averages both inputs. An output pair of that
* strength would cost about 0.1 mW and still average less.
Xlatch_m  VDD VSS midp midn          outbuf_midlatch $ equal to the first stage
Xlatch_o  VDD VSS OUTP OUTN          outbuf_latch    $ a fifth of the driver

* Wire estimates
Cw_rxp    rxp   VSS  1f
Cw_rxn    rxn   VSS  1f
Cw_midp   midp  VSS  1f
Cw_midn   midn  VSS  1f
Cw_outp   OUTP  VSS  4f
Cw_outn   OUTN  VSS  4f

.ends
