# ============================================================================
# clock_gate.tcl  Clock gates on the logic's enabled register banks
# ============================================================================

# Runs as the stock flow's canonicalize hook, so the enables are found here
# before flattening. Each bank of at least eight flops that loads through
# one enable is clocked through the kit's integrated clock gate instead.
# Yosys commands are imported into Tcl, where proc is Tcl's own command.
yosys proc
opt_expr
opt_clean
opt_dff -nosdff

# The pass counts cells, not bits, so the banks are split into single flops
simplemap {t:$dffe} {t:$adffe}
clockgate -pos sky130_fd_sc_hd__dlclkp_1 GATE:CLK:GCLK -min_net_size 8
