# Logic registers and host port

## 1. Design

The host reaches the loop logic through a 16-bit register port on HCLK, so status and monitor words stay readable while the reference is lost. A write happens at the HCLK rising edge where HWRITE is high, and HRDATA holds the word at HADDR one HCLK edge later. HRESETB resets the port and its registers only, and RESETB resets the loop logic.

Configuration words cross to the CKFB domain as one image through a toggle handshake. A write during a transfer leaves the image pending, and the whole image is sent again once the transfer is acknowledged. Until two CKFB edges after the release of RESETB the loop logic takes the image straight from the registers, so words written while RESETB is low are in force at the release. CLOSE and the band and FINE presets act only then, so they are read from the registers and are not part of the image. HRESETB alone resets the registers to their reset values and marks the image pending, so the loop then runs on the reset image that the host reads back. The image register of the handshake has no reset, so a reset of the port can hand the loop only an image that was sent before, never a cleared one.

Status, monitor and calibration words cross back the same way as one snapshot, which is taken again at every acknowledgement. A status read therefore lags the loop by a few HCLK and CKFB periods. The causes of the sticky flags travel beside the snapshot: a cause is kept in the CKFB domain until a snapshot takes it, and that snapshot is held until the port has taken it, so a reference loss of a few CKFB periods reaches STATUS at any HCLK rate.

## 2. Register map

Every register is 16 bits wide. The map is given in the table below. Addresses that are not listed read 0 and ignore writes.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | FCW_LO | RW | 0xCCCD | Fraction bits 15:0. A write is staged until the next FCW_HI write, and a read returns the word in force |
| 0x01 | FCW_HI | RW | 0x0074 | [3:0] fraction bits 19:16, [7:4] integer part N. A write commits the whole word |
| 0x02 | CTRL | RW | 0x0006 | bit 0 CLOSE, bit 1 DITHER_EN, bit 2 LMS_EN |
| 0x03 | PRESET_BAND_FINE | RW | 0xE304 | [3:0] BAND[3:0], [13:4] FINE (560), [15:14] BAND[5:4] (band 52) |
| 0x04 | PRESET_GAIN | RW | 0x022B | [9:0] fine gain G in FSEL LSB per T/8, times 4 (555) |
| 0x05 | PRESET_KPKI | RW | 0x2734 | [7:0] KP with 4 fractional bits (52), [15:8] KI with 8 fractional bits (39) |
| 0x06 | PRESET_TDC | RW | 0x0062 | [9:0] TDC step in FSEL LSB, times 4 (98) |
| 0x08 | STATUS | R, W1C | 0x0000 | bit 0 LOCK, bit 1 LOL, bit 2 REF_LOSS, bit 3 LMS_FAIL, bit 4 FCW_ERROR, bit 5 CAL_FAIL, [11:8] sequencer state |
| 0x09 | MON_COUNT | R | 0x0000 | Moduli summed over the last full window of 4,096 reference cycles |
| 0x0A | MON_WINDOWS | R | 0x0000 | [7:0] windows completed, modulo 256 |
| 0x0B | MON_MEAN | R | 0x0000 | Running mean of the TDC error, two's complement, 8 fractional bits of a TDC step |
| 0x0C | MON_SQUARE | R | 0x0000 | Running mean square of the TDC error, 8 fractional bits, held at 0xFFFF on overflow |
| 0x0D | GAIN | R | 0x0000 | [9:0] fine gain G in use |
| 0x0E | CAL_STEP | R | 0x0000 | [7:0] coarse step T/8 in TDC steps, 4 fractional bits |
| 0x0F | CAL_TDC | R | 0x0000 | [9:0] TDC step in use, FSEL LSB times 4 |
| 0x10 | CAL_SPAN | R | 0x0000 | Move of the integral for a word step of 2^-3, in FINE LSB times 32 |
| 0x11 | LOOP_KPKI | R | 0x0000 | [7:0] KP and [15:8] KI in use |
| 0x12 | LOOP_BAND_FINE | R | 0x0000 | [3:0] BAND[3:0], [13:4] FINE and [15:14] BAND[5:4] at the DCO |
| 0x13 | CAL_STEP_UP | R | 0x0000 | [8:0] band step from the calibrated band k to k+1 in FINE codes, 0 where it was not measured |
| 0x14 | CAL_STEP_DOWN | R | 0x0000 | [8:0] band step from band k-1 to k in FINE codes, 0 where it was not measured |

The band field is split so that BAND[3:0] keeps its place from the 4-bit band. The reset band 52 keeps the DCO at or below 1.33 GHz at the fast corner at any FINE, so CKFB stays at 7.5 ns or slower at modulus 10. The reset values of the preset registers are therefore not the presets for 730 MHz. Band 52 runs at 781.2 MHz at FINE 512 at typical (DCO bench's band table, CI run of commit 61eaf27, schematic), while the loop bench's pass places 730 MHz at typical in band 49 at FINE 456 (commit 0d9d854, schematic), so the presets of the word are written while RESETB is low before a loop is closed with CLOSE. The registers from 0x08 on read 0 after HRESETB until the first status snapshot arrives. Before calibration CAL_STEP and CAL_SPAN hold the typical values 0x5A and 0x0DAA, which a word change in a loop closed with CLOSE uses for its preload.

A word outside 6.0 to 8.0 (N below 6, N above 8, or N = 8 with a nonzero fraction) is refused at the FCW_HI write. The old word is kept and FCW_ERROR is set. The DCO gain follows from CAL_SPAN as K = 400 MHz / CAL_SPAN per FINE LSB, and the DCO frequency from the monitor as MON_COUNT × 100 MHz / 4,096.

## 3. Status flags

LOCK and LOL are live. REF_LOSS, LMS_FAIL, FCW_ERROR and CAL_FAIL are sticky in the register port. Each snapshot that carries a cause sets its flag once, and a one written to a flag's bit of STATUS clears it unless such a snapshot arrives at the same edge. A cause that stands (a reference still away, for example) sets the flag again with the next snapshot. The causes are given in the table below.

| Flag | Set when |
|---|---|
| REF_LOSS | No falling edge of CKR for 4 CKFB periods |
| LMS_FAIL | G reaches its clamp (80 or 250 FSEL LSB per T/8), or a whole monitor window in lock leaves the mean square above 4 TDC steps squared |
| FCW_ERROR | A word outside 6.0 to 8.0 is written |
| CAL_FAIL | The band check leaves FINE outside 5 to 95% of its range, the loop does not settle within 2,047 edges at a gain-measurement word, the TDC saturates on more than 8 of the 128 correlation edges, or the DCO gain, coarse step, KP or KI falls outside its code range |

## 4. Sequencer states

The state field of STATUS takes the values given in the table below. With CLOSE set the sequencer goes from state 0 straight to state 8 on the preset band, FINE, G, KP, KI and TDC step.

| State | Name | Action |
|---|---|---|
| 0 | Reset | Outputs at their presets, image taken from the registers |
| 1 | Bias wait | 100 CKFB periods at the preset band and FINE, modulus 10 |
| 2 | Band search | Binary search over six bits from band 32 with FINE at 512, one band bit a 64-cycle window |
| 3 | Pull-in | Loop closed with the preset gains until 64 codes in a row are inside the TDC range, or 1,023 edges, or 64 edges with FINE outside 5 to 95% |
| 4 | Band check | FINE outside 30 to 70% moves the band towards mid-scale and returns to pull-in, at most three times. The first move is the FINE offset from 512 in steps of 200 codes (one band below 300, two below 500, else three, and three where FINE lies outside 5 to 95%), every later move one band, or two where FINE lies outside 5 to 95%. FINE then within 5 to 95% goes to state 14 |
| 5 | DCO gain | Integral means over 128 edges at two words 2^-3 apart |
| 6 | TDC step | Coarse dither of 0 or +1 correlated over 128 edges, estimate subtracted |
| 7 | Rescale | KP and KI from the span and the coarse step |
| 8 | Locking | Lock detector running, LMS running if LMS_EN is set. No LOCK within 1,023 edges raises LOL and restarts at band search |
| 9 | Locked | LOL that stands for 16 locked edges without reference loss restarts at band search |
| 10 | Hold | Reference lost, FINE frozen until the reference returns |
| 11 | Retune | New word, preload dFCW x 100 MHz / K in FINE codes once the product is ready |
| 12 | Restart | A word written in states 2 to 7 drops the calibration task in hand, and the search starts again on the new word. A word written during a retune (states 11 and 13, or a retune's pull-in and band check) starts a band search that keeps the gains and goes on to state 8 after the band check |
| 13 | Band shift | The band steps by one an edge until the FINE target lies inside 30 to 70%. The target moves by the band step in hand, which grows by 1/32 a band upwards and shrinks by 1/32 downwards, because the target is in FINE codes at the gain where it was measured. A moved band goes through pull-in and band check and then to state 8. A check that leaves FINE outside 5 to 95% starts a band search that keeps the gains |
| 14 | Band steps | Pull-in in band k+1 from the settled FINE less the first guess of the step, then in band k-1 from the settled FINE plus the step just measured, each ended after 255 edges. The steps are the differences of the settled FINE and are kept where the pull-in settled within 5 to 95% and the step lies within 8 to 511 codes. The loop then returns to band k at its settled FINE and goes to state 5, or to state 8 after a retune |

While locked (state 9), the integral's FINE above 85% (870) or below 15% (154) steps the band by one towards mid-scale. The integral takes the band step through the loop filter at one edge and the band moves at the next, which is the edge where FINE takes the step. The step up is the one in hand, and the step down is that less the slope, the difference of the two measured steps. The slope is dropped where it exceeds 15 codes, because a band's step differs from its neighbour's by a few percent and a larger difference comes from the bend of the FINE curve. After a step the band holds for 127 edges. With CLOSE set, or before the steps are measured, the step in hand is the nominal 200 codes.

## 5. Decks with the logic in d_cosim

`ustix/cosim.py` gives `preset_writes`, which turns the word, presets and CTRL into register writes, and `register_sources`, which turns a list of writes and reads into PWL sources for HCLK, HRESETB, HWRITE, HADDR and HWDATA. HCLK may run fast (1 ns, for example) so that the presets are written within the first reference cycle while RESETB is low. The registers take their reset values only at an HCLK edge while HRESETB is low, because Verilator is a two-state simulator, so the sources give that edge before the first access.
