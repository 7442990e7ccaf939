# ============================================================================
# post_cts.tcl  Constraints again and timing repair after the clock tree
# ============================================================================

# The SDC that the clock tree step writes has lost the timing derate, so the
# constraints are read again here, before the repair that the step skips
# (SKIP_CTS_REPAIR_TIMING), and the later stages load them with the derate.
set ::clock_tree_built 1
read_sdc $::env(USTIX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

# Q's paths miss setup at the slow corner, so the repair above leaves their
# hold alone. A hold miss fails at any clock, so their hold buffers go in
# even where setup gets worse.
repair_timing_helper -hold -allow_setup_violations

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the repair failed: $message"
}
check_placement -verbose
