# sadmpd trim register on the stock ORFS flow

REG_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sadmpd_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REG_FLOW)/../rtl/sadmpd_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(REG_FLOW)/sadmpd_reg.sdc
export REG_SDC = $(SDC_FILE)

# timing at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(REG_FLOW)/make_tracks.tcl

# Clock tree, then repair against the SDC read again (post_cts.tcl). csb is data as well
# as a clock. Left to find its roots, the tree builder followed it into the logic
# and built trees on data nets, so it gets the two clock nets by name. The Liberty fanout
# limit of 8 binds the leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets {sclk csb}
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(REG_FLOW)/post_cts.tcl

# routing and finish
export FASTROUTE_TCL = $(REG_FLOW)/fastroute.tcl
export OR_SEED = 7
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(REG_FLOW)/report_timing.tcl
