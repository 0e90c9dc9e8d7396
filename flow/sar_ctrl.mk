# ============================================================================
# sar_ctrl.mk   Stock OpenROAD flow settings of the SAR controller
# ============================================================================

SAR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SAR_ROOT := $(abspath $(SAR_FLOW)/..)
SAR_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sar_ctrl
export DESIGN_NICKNAME    = sar_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW)/sar_ctrl.sdc

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------

# The kit has no library at 1.62 V, 1.98 V or -20 C. At 1.60 V the ss cells are
# slower at -40 C than at 100 C, and at 1.95 V the ff cells are faster at
# -40 C, so the cold libraries bound both ends of the range.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SAR_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SAR_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

# The die spans two pitches of the platform's met4 and met5 power stripes.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# placement and reports
# ----------------------------------------------------------------------------

# Left alone, buffer_ports picks the delay cell clkdlybuf4s15_1, which takes
# 0.2 ns of the cmp path's slack at the slow corner.
export BUFFER_PORTS_ARGS     = -buffer_cell sky130_fd_sc_hd__buf_2
export POST_FINAL_REPORT_TCL = $(SAR_FLOW)/corner_reports.tcl

# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 1
