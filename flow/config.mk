# ============================================================================
# config.mk    ORFS design configuration of the conversion controller
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  ?= $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = sensor_controller
export DESIGN_NICKNAME = sensor_controller
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/clock_gate.sv $(RTL_DIR)/periodic_timer.sv \
                            $(RTL_DIR)/thermal_monitor.sv $(RTL_DIR)/sensor_controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sensor_controller.sdc
export CONTROLLER_SDC     = $(SDC_FILE)

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty's fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------- finishing
# Decap cells placed before detailed routing leave violations, so the fill
# is plain filler only.
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export SKIP_REPORT_METRICS = 1
