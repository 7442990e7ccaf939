# ============================================================================
# config.mk  Stock OpenROAD flow settings for ustix_logic
# ============================================================================

USTIX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
USTIX_ROOT := $(abspath $(USTIX_FLOW)/..)
USTIX_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ustix_logic
export DESIGN_NICKNAME = ustix_logic
export PLATFORM        = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

# The d_cosim wrapper is left out, so the top is the logic itself
export VERILOG_FILES      = $(filter-out %/ustix_cosim.sv,$(sort $(wildcard $(USTIX_ROOT)/rtl/*.sv)))
export SDC_FILE           = $(USTIX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps with the typical Liberty. The kit has no 125 C Liberty,
# so ss_100C_1v60 stands in for the slow corner of 1.71 V and 125 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(USTIX_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(USTIX_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Synthesis, floorplan and repair
# ----------------------------------------------------------------------------

# Synthesis without yosys' own ABC pass took the synthesised worst slack at
# slow from -35.3 to -26.7 ns on the first logic. Hierarchical synthesis
# gave -33.7 ns and is not used.
export SYNTH_ARGS         ?= -noabc
export SYNTH_HIERARCHICAL ?= 0
export CORE_UTILIZATION   ?= 40
export PLACE_DENSITY      ?= 0.60
export HOLD_SLACK_MARGIN  ?= 0.10
export TNS_END_PERCENT    ?= 100

# The later setup repairs would take the hold buffers on Q's paths out again
export SKIP_BUFFER_REMOVAL ?= 1

# The clock tree's leaves drive about ten flops each, which clkbuf_16, the
# size that the step picks by itself, oversizes. Its dummy loads, which only
# even out the leaves' capacitance, drew 0.9 mW and are left out.
export CTS_ARGS ?= -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# The clock tree step's own repair is replaced by one after the constraints
# are read again (post_cts.tcl). SDC_FILE is unset by then, so the path goes
# under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(USTIX_FLOW)/post_cts.tcl
export USTIX_SDC              = $(SDC_FILE)

# The stock flow reads ABC's delay target from a literal period in the SDC,
# which this SDC sets through a variable, so it is given here in ps
export ABC_CLOCK_PERIOD_IN_PS = 7500

# ----------------------------------------------------------------------------
# Clock gating
# ----------------------------------------------------------------------------

# Clock gates go in at synthesis. The clock tree stays on clkbuf_4 and
# clkbuf_8, because a tree of clkbuf_2 and clkbuf_4 moved the slow corner's
# latency past the hold window of Q.
export SYNTH_CANONICALIZE_TCL = $(USTIX_FLOW)/clock_gate.tcl
