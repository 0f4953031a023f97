export DESIGN_NAME = talwake_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/talwake_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/talwake_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# yosys would recode the state one-hot, and an all-zero one-hot state never returns to idle,
# so the 3-bit code of the RTL is kept
export SYNTH_ARGS = -nofsm

# abc maps against the faster of the two clocks
export ABC_CLOCK_PERIOD_IN_PS = 4000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# pins go on the top and bottom edges only, because a pin on a side edge lands beside the
# ring's via stacks and detailed routing then needs many more iterations
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# timing repair after the tree runs in post_cts.tcl, against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export TALWAKE_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# slack of each corner
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corners.tcl
