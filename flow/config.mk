export DESIGN_NAME     = hq_sequencer
export DESIGN_NICKNAME = hq_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/hq_sequencer.sv $(PROJECT_ROOT)/rtl/hq_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SEQUENCER_SDC      = $(SDC_FILE)

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# both corners repaired, the tree at its own fanout limit
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.1
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
