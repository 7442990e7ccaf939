# ============================================================================
# report.tcl  Slack, cells and antennas of the routed logic
# ============================================================================

# Environment: USTIX_RESULTS (the flow's results folder), USTIX_SDC,
# SLOW_LIB_FILES, FAST_LIB_FILES and USTIX_REPORT (the file written)

set results $::env(USTIX_RESULTS)
set out     [open $::env(USTIX_REPORT) w]

# ----------------------------------------------------------------------------
# Design at both corners with the extracted parasitics
# ----------------------------------------------------------------------------

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db   $results/6_final.odb
read_sdc  $::env(USTIX_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Worst path of each group
# ----------------------------------------------------------------------------

# An empty list is written as such, because get_property on it would crash
proc write_paths { out scene check delay args } {
  set paths [find_timing_paths -scenes $scene -path_delay $delay -group_path_count 1 {*}$args]
  if { [llength $paths] == 0 } {
    puts $out "path $scene $check none"
    return
  }
  foreach path $paths {
    set start [get_full_name [get_property $path startpoint]]
    set end   [get_full_name [get_property $path endpoint]]
    puts $out [format "path %s %s %.4f %s %s" $scene $check [get_property $path slack] $start $end]
  }
}

foreach scene {slow fast} {
  write_paths $out $scene setup max
  write_paths $out $scene hold  min
  write_paths $out $scene q_setup max -from [get_ports {Q[*]}]
}

# ----------------------------------------------------------------------------
# Cells, flops and area
# ----------------------------------------------------------------------------

# Fill, tap and decap cells are left out, so that the count is of the
# logic, its buffers, its clock tree and its antenna diodes
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set flops 0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name   [$master getName]
  if { [regexp {__(fill|tapvpwrvgnd|decap|fakediode)_} $name] || [$master isFiller] } {
    continue
  }
  incr cells
  if { [$master isSequential] } {
    incr flops
  }
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
puts $out "cells $cells"
puts $out "flops $flops"
puts $out [format "area_um2 %.1f" $area]

# ----------------------------------------------------------------------------
# Antennas after the flow's repair
# ----------------------------------------------------------------------------

puts $out "antenna_nets [check_antennas]"
puts $out "end"
close $out
