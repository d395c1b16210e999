# Raistep logic on the stock ORFS flow

export DESIGN_NAME     = raistep_logic
export DESIGN_NICKNAME = raistep_logic
export PLATFORM        = ihp-sg13g2

# Read the SystemVerilog with slang
export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/raistep_logic.sdc

# Name the constraints again for the clock tree hook, because SDC_FILE is unset by then
export RAISTEP_SDC = $(DESIGN_DIR)/raistep_logic.sdc

# Time each corner alone at the end
export RAISTEP_CORNER_TCL = $(DESIGN_DIR)/corner_report.tcl

# Size the core
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Time and repair both corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05

# Stop the hold repair 0.4 ns short of zero
# The repair times both corners in one session, which reads every clk125_o
# port about 0.5 ns worse than either corner alone. At a margin of 0.1 it
# filled the APB inputs with delay cells that broke setup at the slow corner.
# The corner sessions at the end still judge every hold check at zero.
export HOLD_SLACK_MARGIN = -0.4

# Repair setup without buffer moves, because they left 33 buffers in series
# on a slicer path
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# Keep the clock tree within the Liberty fan-out limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leave the repair after clock tree synthesis to the hook
export SKIP_CTS_REPAIR_TIMING = 1

# Skip the repair after global routing, whose incremental reroute stops with
# GRT-0183 (heap underflow in 3D maze routing) on this design
export SKIP_INCREMENTAL_REPAIR = 1

# Route on the cell grid
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Add the hooks
export POST_SYNTH_TCL        = $(DESIGN_DIR)/synth_post.tcl
export POST_CTS_TCL          = $(DESIGN_DIR)/cts_post.tcl
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_post.tcl
