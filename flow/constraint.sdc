# ============================================================================
# constraint.sdc  Clocks, ports and crossings of ustix_logic
# ============================================================================

current_design ustix_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# CKFB runs at 10 ns in lock and is held at 7.5 ns or slower during band
# search, so 7.5 ns is the bound
set ckfb_period 7.5
set ckr_period  10.0
set hclk_period 20.0

create_clock -name CKFB -period $ckfb_period [get_ports CKFB]
create_clock -name CKR  -period $ckr_period  [get_ports CKR]
create_clock -name HCLK -period $hclk_period [get_ports HCLK]

# 5% on every cell and wire delay at both corners
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

# The domains meet only through toggle handshakes and two-flop synchronisers.
# Every crossing keeps a bound of the faster clock's period on its data, so
# a word can never arrive after its toggle, and no hold check, since the
# receiving side samples it only once the toggle has been synchronised.
set clocks  {CKFB CKR HCLK}
set periods [dict create CKFB $ckfb_period CKR $ckr_period HCLK $hclk_period]
foreach from $clocks {
  foreach to $clocks {
    if { $from == $to } {
      continue
    }
    set bound [expr { min([dict get $periods $from], [dict get $periods $to]) }]
    set_max_delay $bound -ignore_clock_latency \
      -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# ----------------------------------------------------------------------------
# Resets
# ----------------------------------------------------------------------------

# RESETB and HRESETB are asynchronous and carry no clock, so they get no
# input delay and no recovery check. Their trees are bounded to one period
# of the fastest clock each one reaches.
set_max_delay $ckfb_period -from [get_ports RESETB]
set_max_delay $ckfb_period -from [get_ports HRESETB]

# ----------------------------------------------------------------------------
# TDC code
# ----------------------------------------------------------------------------

# The TDC's second rank moves Q at least 1 ns after CKFB reaches the last
# logic register and at least 4 ns before the next CKFB edge. Both are taken
# from the CKFB pin, which is pessimistic by the clock tree's latency.
set_input_delay -clock CKFB -max [expr { $ckfb_period - 4.0 }] [get_ports {Q[*]}]
set_input_delay -clock CKFB -min 1.0                            [get_ports {Q[*]}]

# ----------------------------------------------------------------------------
# Codes to the analog blocks
# ----------------------------------------------------------------------------

# The MMD latches M and the DTC latches CSEL and FSEL at DIV k+1. That edge
# can come 3.25 ns after FB k (M of 5 at 600 MHz, less the DTC's longest
# delay of 19/8 of a DCO period, 0.6 ns of fine range and its offset), so
# these codes and SYNC must settle within 3 ns of CKFB.
set divider_codes [get_ports {M[*] CSEL[*] FSEL[*] SYNC}]
set_output_delay -clock CKFB -max [expr { $ckfb_period - 3.0 }] $divider_codes
set_output_delay -clock CKFB -min 0.0                           $divider_codes

# The DCO takes BAND and FINE at any time, and the host reads LOCK and LOL
# through its own synchronisers, so each must only settle within the cycle
set level_codes [get_ports {BAND[*] FINE[*] LOCK LOL}]
set_output_delay -clock CKFB -max 0.0 $level_codes
set_output_delay -clock CKFB -min 0.0 $level_codes

# ----------------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------------

# The host launches and samples its bus on HCLK, and its own delay and wiring
# are allowed 30% of the period at each end
set host_budget [expr { 0.3 * $hclk_period }]
set_input_delay  -clock HCLK -max $host_budget [get_ports {HWRITE HADDR[*] HWDATA[*]}]
set_input_delay  -clock HCLK -min 0.0          [get_ports {HWRITE HADDR[*] HWDATA[*]}]
set_output_delay -clock HCLK -max $host_budget [get_ports {HRDATA[*]}]
set_output_delay -clock HCLK -min 0.0          [get_ports {HRDATA[*]}]
