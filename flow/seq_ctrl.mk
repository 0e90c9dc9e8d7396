# ============================================================================
# seq_ctrl.mk   Stock OpenROAD flow settings of the array sequencer
# ============================================================================

SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)
SEQ_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = seq_ctrl
export DESIGN_NICKNAME    = seq_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW)/seq_ctrl.sdc

# ----------------------------------------------------------------------------
# corners
# ----------------------------------------------------------------------------

# The same libraries as the SAR controller's, for the same reason: the cold
# ss and ff libraries bound the column's 1.62 to 1.98 V and -20 to 85 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SEQ_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# floorplan
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 10 10 150 150
export PLACE_DENSITY = 0.60

# ----------------------------------------------------------------------------
# placement and reports
# ----------------------------------------------------------------------------

export BUFFER_PORTS_ARGS     = -buffer_cell sky130_fd_sc_hd__buf_2
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW)/corner_reports.tcl

# ----------------------------------------------------------------------------
# run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 1
