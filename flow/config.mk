export TISRAM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(TISRAM_FLOW)/../rtl/selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TISRAM_FLOW)/selftest.sdc

export IO_CONSTRAINTS = $(TISRAM_FLOW)/io.tcl
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast corners through the whole flow, with hold repaired past zero
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment, to shorten routing
export MAKE_TRACKS = $(TISRAM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TISRAM_FLOW)/fastroute.tcl

# the platform's decap fillers are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(TISRAM_FLOW)/corners.tcl
