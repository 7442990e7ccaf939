# ============================================================================
# power.tcl  Power of the routed logic from its own switching
# ============================================================================

# Environment: USTIX_RESULTS, USTIX_SDC, TYPICAL_LIB_FILES, USTIX_VCD,
# USTIX_SCOPE (the logic's instance in the VCD) and USTIX_REPORT

set results $::env(USTIX_RESULTS)

foreach lib $::env(TYPICAL_LIB_FILES) { read_liberty $lib }
read_db   $results/6_final.odb
read_sdc  $::env(USTIX_SDC)

# The power of the clock pins follows the SDC's period, not the VCD, so
# CKFB takes the reference rate that it runs at in lock
create_clock -name CKFB -period 10.0 [get_ports CKFB]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
read_vcd  -scope $::env(USTIX_SCOPE) $::env(USTIX_VCD)

report_activity_annotation > $::env(USTIX_REPORT)
report_power -digits 6    >> $::env(USTIX_REPORT)
