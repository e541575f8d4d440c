# =============================================================================
# config.mk  ORFS configuration of the PLL controller on asap7
# =============================================================================
# Read by the stock flow through DESIGN_CONFIG (sim/bench_flow.py runs it in a
# fresh WORK_HOME under the run's own output folder).

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export PLATFORM            = asap7
export DESIGN_NAME         = pll_ctrl
export DESIGN_NICKNAME     = pll_ctrl
export FLOW_DIR            := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export RTL_DIR             = $(abspath $(FLOW_DIR)/../rtl)
# order of the Icarus builds: leaf modules first, the top last
export VERILOG_FILES       = $(RTL_DIR)/fb_count.sv $(RTL_DIR)/band_search.sv \
                             $(RTL_DIR)/lock_detect.sv $(RTL_DIR)/pll_regs.sv \
                             $(RTL_DIR)/pll_seq.sv $(RTL_DIR)/pll_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# -----------------------------------------------------------------------------
# Corners: synthesis at the slow one, every later step at slow and fast
# -----------------------------------------------------------------------------
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
# hold repaired to 20 ps past zero at each corner (ps, the kit's unit)
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 0

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
# about 1,400 cells: 40 % leaves room for hold buffers and routing
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60
