USTIX TDC bench, transfer over a searched REF to FB skew

* ============================================================================
* tdc.sp  TDC transfer over a searched REF to FB skew
* ============================================================================

.param period = 10n
.param tref   = 3n
.param tbuf   = 90p
.param reads  = 64
.param ref_edge = 150p
.csparam period = {period}
.csparam tref   = {tref}
.csparam tbuf   = {tbuf}
.csparam reads  = {reads}
.csparam vdd    = {vdd}
.csparam sample = {MC_MM_SWITCH}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdut  VDDT 0 {vdd}
Vlog  VDDL 0 {vdd}

* ----------------------------------------------------------------------------
* Reference through 50 ohm, FB through a kit buffer
* ----------------------------------------------------------------------------
* REF edge 0 to 100%, centred on tref
Vref  REFS 0 PULSE(0 {vdd} {tref - ref_edge/2} {ref_edge} {ref_edge} {period/2 - ref_edge} {period})
Rref  REFS REF 50
* FB stays high 4 ns, as the DTC output does. The run stops 7.5 ns into each
* read cycle and rewrites this source. Every version ends on a corner 8 ns
* into the cycle, which ngspice then holds as its next breakpoint, so that
* the new FB edges are taken up as breakpoints in turn. A rewritten source
* without such a corner let the solver step over an FB edge.
Vfb   FBS  0 PWL(0 0
+ {tref - 440p - tbuf - 50p} 0 {tref - 440p - tbuf + 50p} {vdd}
+ {tref - 440p - tbuf + 3.95n} {vdd} {tref - 440p - tbuf + 4.05n} 0
+ {tref + period - tbuf - 50p} 0 {tref + period - tbuf + 50p} {vdd}
+ {tref + period - tbuf + 3.95n} {vdd} {tref + period - tbuf + 4.05n} 0
+ {tref + period + 8n} 0)
Xfbuf FBS 0 0 VDDL VDDL FB sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* TDC with its logic loads
* ----------------------------------------------------------------------------
Xdut VDDT 0 REF FB Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 CKR tdc
Xl0   Q0   0 0 VDDL VDDL L0   sky130_fd_sc_hd__inv_1
Xl1   Q1   0 0 VDDL VDDL L1   sky130_fd_sc_hd__inv_1
Xl2   Q2   0 0 VDDL VDDL L2   sky130_fd_sc_hd__inv_1
Xl3   Q3   0 0 VDDL VDDL L3   sky130_fd_sc_hd__inv_1
Xl4   Q4   0 0 VDDL VDDL L4   sky130_fd_sc_hd__inv_1
Xl5   Q5   0 0 VDDL VDDL L5   sky130_fd_sc_hd__inv_1
Xl6   Q6   0 0 VDDL VDDL L6   sky130_fd_sc_hd__inv_1
Xl7   Q7   0 0 VDDL VDDL L7   sky130_fd_sc_hd__inv_1
Xl8   Q8   0 0 VDDL VDDL L8   sky130_fd_sc_hd__inv_1
Xl9   Q9   0 0 VDDL VDDL L9   sky130_fd_sc_hd__inv_1
Xl10  Q10  0 0 VDDL VDDL L10  sky130_fd_sc_hd__inv_1
Xl11  Q11  0 0 VDDL VDDL L11  sky130_fd_sc_hd__inv_1
Xl12  Q12  0 0 VDDL VDDL L12  sky130_fd_sc_hd__inv_1
Xl13  Q13  0 0 VDDL VDDL L13  sky130_fd_sc_hd__inv_1
Xlck  CKR  0 0 VDDL VDDL LCK  sky130_fd_sc_hd__clkbuf_4
Cw_q0   Q0   0 5f
Cw_q1   Q1   0 5f
Cw_q2   Q2   0 5f
Cw_q3   Q3   0 5f
Cw_q4   Q4   0 5f
Cw_q5   Q5   0 5f
Cw_q6   Q6   0 5f
Cw_q7   Q7   0 5f
Cw_q8   Q8   0 5f
Cw_q9   Q9   0 5f
Cw_q10  Q10  0 5f
Cw_q11  Q11  0 5f
Cw_q12  Q12  0 5f
Cw_q13  Q13  0 5f
Cw_ckr  CKR  0 20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Device bypass takes about a third off the run. The decks that run the DCO
* keep it off, because it blurs the ring's response to a single FINE step.
* KLU takes another third off. Its first plain Newton step on the operating
* point drove the poly resistors of the retiming delay out of range in some
* mismatch samples at the fast corner, so the operating point starts at once
* with gmin stepping, which the sparse solver fell back to there as well.
.options method=trap bypass=1 klu noopiter
.save v(VDDT) v(REF) v(FB) v(CKR) v(xdut.P) i(Vdut)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)

.control
set num_threads=1

let finish = tref + (reads + 2) * period
let pause  = tref + period + 7.5n
stop when time > $&pause
tran 50p $&finish 0 500p

* skew grid, ps: 10 ps steps within 260 ps of zero, 20 ps out to 440 ps
let index  = vector(71)
let grid   = 10*(index - 35) - 10*(9 - index)*(index lt 9) + 10*(index - 61)*(index gt 61)
let last   = length(grid) - 1
let lower  = vector(15) * 0
let upper  = vector(15) * 0 + last + 1
let known  = vector(71) * 0 - 1
let half   = vdd / 2

* thresholds searched, all of them, or around mid code in a mismatch sample
let first  = 1
let final  = 14
if sample gt 0
  let first = 7
  let final = 8
end

* The first cycle settles the bench at the lowest skew, which leaves every
* flop at 0, and the second reads zero skew, the middle of the grid. Each
* later cycle reads a point inside a bracket left around a threshold, the
* lowest such point above the last read, so that the skew rises from one read
* to the next as in a sweep. The flops remember their last decision, and a
* sweep always reaches a threshold from below. Where no bracket lies above,
* the next read returns to the lowest skew. The brackets end one grid step
* wide, as a full sweep of the grid leaves them, and every code that the grid
* can reach is read.
*
* The point read is the bracket middle until two codes between 0 and 14 are
* known. After that it is the grid point below the threshold's place on a
* line fitted to those codes against skew, 5 ps late, which saves 3 to 13
* reads a run.
*
* A mismatch sample is judged on its offset alone, so its search keeps only
* the brackets of codes 7 and 8. They end on the same grid points as in the
* whole search, unless a threshold lies within the bench's numerical error
* of a grid point, which moved one slow sample's offset by half a grid step.
* The line of a sample starts from its first code, at the typical step of
* 33 ps a code.
let point  = 35
let cycle  = 1
let count  = 0

dowhile count lt reads
  * code as a count of ones, so a bubble still steers the search
  let now  = length(time) - 1
  let code = (v(Q0)[now] gt half) + (v(Q1)[now] gt half) + (v(Q2)[now] gt half)
  + + (v(Q3)[now] gt half) + (v(Q4)[now] gt half) + (v(Q5)[now] gt half)
  + + (v(Q6)[now] gt half) + (v(Q7)[now] gt half) + (v(Q8)[now] gt half)
  + + (v(Q9)[now] gt half) + (v(Q10)[now] gt half) + (v(Q11)[now] gt half)
  + + (v(Q12)[now] gt half) + (v(Q13)[now] gt half)
  let count = count + 1
  let known[point] = code

  * brackets
  let k = first
  while k le final
    if code ge k
      if point lt upper[k]
        let upper[k] = point
      end
    else
      if point gt lower[k]
        let lower[k] = point
      end
    end
    let k = k + 1
  end

  * line through the codes read between 0 and 14, code against skew
  let inner = (known gt 0) * (known lt 14)
  let size  = length(grid)
  let n     = mean(inner) * size
  let sx    = mean(inner * grid) * size
  let sy    = mean(inner * known) * size
  let sxx   = mean(inner * grid * grid) * size
  let sxy   = mean(inner * grid * known) * size
  let slope = 0
  if n ge 2
    if n * sxx - sx * sx gt 0
      let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
      let cross = (sy - slope * sx) / n
    end
  end
  if n eq 1
    if sample gt 0
      let slope = 1 / 33
      let cross = sy - slope * sx
    end
  end

  * Two reads of the same code give a slope of zero plus rounding error, which
  * sent the next reads up from a bracket end one grid step at a time. A line
  * is therefore used only for steps of 5 to 200 ps a code.
  if slope le 1 / 200
    let slope = 0
  end
  if slope ge 1 / 5
    let slope = 0
  end

  * next point, the lowest bracket point above this one
  let target = -1
  let lowest = last + 1
  let k = first
  while k le final
    let bottom = lower[k]
    let top    = upper[k]
    let middle = floor((bottom + top) / 2)
    if slope gt 0
      let place  = (k - 0.5 - cross) / slope + 5
      let middle = floor(mean(grid lt place) * size + 0.5) - 1
      if middle le bottom
        let middle = bottom + 1
      end
      if middle ge top
        let middle = top - 1
      end
    end
    if top - bottom gt 1
      if middle gt point
        if middle lt lowest
          let lowest = middle
        end
      end
      let target = 0
    end
    let k = k + 1
  end
  if target lt 0
    break
  end
  if lowest le last
    let point = lowest
  else
    let point = 0
  end

  * the edge of the next cycle, set while FB is low
  let anchor = tref + cycle * period + 8n
  let cycle  = cycle + 1
  let edge   = tref + cycle * period + grid[point] * 1p - tbuf
  let rise   = edge - 50p
  let high   = edge + 50p
  let fall   = edge + 3.95n
  let low    = edge + 4.05n
  let next   = tref + cycle * period + 8n
  alter @vfb[pwl] = [ 0 0 $&anchor 0 $&rise 0 $&high $&vdd $&fall $&vdd $&low 0 $&next 0 ]
  delete all
  let pause = tref + cycle * period + 7.5n
  stop when time > $&pause
  resume
end

* The last read cycle stops once the post script has read Q, 8 ns after FB,
* and before the next REF edge, which would cost a fifth of a cycle.
delete all
let pause = tref + cycle * period + 8.6n
stop when time > $&pause
resume

* Q as one word, Q0 its least significant bit
let half = v(VDDT) / 2
let word = (v(Q0) gt half) + 2*(v(Q1) gt half) + 4*(v(Q2) gt half) + 8*(v(Q3) gt half)
+ + 16*(v(Q4) gt half) + 32*(v(Q5) gt half) + 64*(v(Q6) gt half) + 128*(v(Q7) gt half)
+ + 256*(v(Q8) gt half) + 512*(v(Q9) gt half) + 1024*(v(Q10) gt half) + 2048*(v(Q11) gt half)
+ + 4096*(v(Q12) gt half) + 8192*(v(Q13) gt half)

let supply   = v(VDDT)
let idd      = -i(Vdut)
let searched = 0 * supply + final - first + 1
set wr_singlescale
set wr_vecnames
wrdata tdc.dat supply v(REF) v(FB) v(CKR) v(xdut.P) word idd searched
.endc
.end
