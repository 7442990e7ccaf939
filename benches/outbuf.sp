USTIX outbuf bench, 800 MHz complementary drive into 100 fF a side

* ============================================================================
* outbuf.sp  Output buffer edges, duty, skew and power
* ============================================================================

.options method=trap

.param period = 1.25n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The buffer has its own source so that its power is read alone.
Vdd_buf    vdd_buf  0  {vdd}
Vdd_drive  vdd_drv  0  {vdd}

* ----------------------------------------------------------------------------
* Complementary clocks through kit buffers
* ----------------------------------------------------------------------------

Vclk_p  clk_p  0  pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
Vclk_n  clk_n  0  pulse({vdd} 0 0 60p 60p {period/2-60p} {period})

Xdrive_p  clk_p  0 0 vdd_drv vdd_drv  inp  sky130_fd_sc_hd__buf_2
Xdrive_n  clk_n  0 0 vdd_drv vdd_drv  inn  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Buffer and converter clock load
* ----------------------------------------------------------------------------

Xdut  vdd_buf 0 inp inn outp outn  outbuf

Cload_p  outp  0  100f
Cload_n  outn  0  100f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 25n 0 1p
if length(time) < 100
  echo "outbuf: transient failed"
  quit 1
end
let ibuf = -i(vdd_buf)
set wr_singlescale
set wr_vecnames
wrdata outbuf.dat v(vdd_buf) ibuf v(inp) v(inn) v(outp) v(outn)
quit 0
.endc

.end
