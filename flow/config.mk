flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = tripler_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/tripler_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/tripler_ctrl.sdc

# the flow unsets SDC_FILE by the clock tree stage, so the hook reads it under this name
export TRIPLER_SDC = $(SDC_FILE)

# a core about 60 um wide, the least that the stock grid's TopMetal1 straps fit
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# timing repair at both corners, the platform naming the slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# port delays count from the built tree, so repair waits until the hook has read the SDC again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' pin grid, which the platform's tracks miss
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
