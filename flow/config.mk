# flowcal_logic on the kit's stock OpenROAD flow

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# Design and product parameters
export DESIGN_NAME        = flowcal_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_PROJECT)/rtl/flowcal_logic.sv $(FLOW_PROJECT)/rtl/flowcal_recip.sv
export SDC_FILE           = $(FLOW_PROJECT)/flow/flowcal_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = PASSES 3 DISCARD 32 AVERAGE 32

# Skip Yosys's generic ABC pass, which took 11 CPU-minutes here, and map with the kit's ABC script alone
export SYNTH_ARGS = -noabc

# Repair at the slow and the fast corner
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Place for wire length alone, because the first run left 5.9 ns of setup slack at the slow corner
export GPL_TIMING_DRIVEN = 0

# Keep clock-tree fanout within the kit's limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Align the tracks with the cell grid
export MAKE_TRACKS   = $(FLOW_PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_PROJECT)/flow/fastroute.tcl

# Fill with fill cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

# Fix the seed
export OR_SEED = 1
