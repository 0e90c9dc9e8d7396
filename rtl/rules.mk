# ============================================================================
# rules.mk   Build rules of the SAR controller views
# ============================================================================

SAR_SOURCE    := rtl/sar_ctrl.sv
SAR_BUILD     := build/rtl
SAR_KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SAR_LIBERTY   := $(SAR_KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SAR_KIT_SPICE := $(SAR_KIT_CELLS)/spice/sky130_fd_sc_hd.spice

.PHONY: sar_ctrl_views
sar_ctrl_views: $(SAR_BUILD)/sar_ctrl.vvp $(SAR_BUILD)/sar_ctrl_cells.spice

$(SAR_BUILD):
	mkdir -p $@

# cosimulation model
$(SAR_BUILD)/sar_ctrl.vvp: $(SAR_SOURCE) | $(SAR_BUILD)
	iverilog -g2012 -s sar_ctrl -o $@ $(SAR_SOURCE)

# gate-level netlist
# ABC hangs when TMPDIR is a long path, so it is pointed at /tmp.
$(SAR_BUILD)/sar_ctrl_cells.v $(SAR_BUILD)/sar_ctrl_cells.json &: $(SAR_SOURCE) rtl/synth.tcl $(SAR_LIBERTY) | $(SAR_BUILD)
	TMPDIR=/tmp yosys -q -l $(SAR_BUILD)/synth.log -c rtl/synth.tcl

$(SAR_BUILD)/sar_ctrl_cells.spice: $(SAR_BUILD)/sar_ctrl_cells.json scripts/netlist_to_spice.py $(SAR_KIT_SPICE)
	python3 scripts/netlist_to_spice.py $< $(SAR_KIT_SPICE) $@
