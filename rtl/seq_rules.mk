# ============================================================================
# seq_rules.mk   Build rules of the sequencer views
# ============================================================================

SEQ_SOURCES := rtl/seq_ctrl.sv rtl/seq_ctrl_cosim.sv

.PHONY: seq_ctrl_views
seq_ctrl_views: $(SAR_BUILD)/seq_ctrl_cosim.vvp $(SAR_BUILD)/seq_ctrl_cells.spice cells/seq_ctrl_cosim.spice \
                benches/seq_cosim.sp

# cosimulation model, no port wider than 32 bits
$(SAR_BUILD)/seq_ctrl_cosim.vvp: $(SEQ_SOURCES) | $(SAR_BUILD)
	iverilog -g2012 -s seq_ctrl_cosim -o $@ $(SEQ_SOURCES)

# gate-level netlist
$(SAR_BUILD)/seq_ctrl_cells.v $(SAR_BUILD)/seq_ctrl_cells.json &: rtl/seq_ctrl.sv rtl/synth.tcl $(SAR_LIBERTY) | $(SAR_BUILD)
	SYNTH_TOP=seq_ctrl TMPDIR=/tmp yosys -q -l $(SAR_BUILD)/seq_synth.log -c rtl/synth.tcl

$(SAR_BUILD)/seq_ctrl_cells.spice: $(SAR_BUILD)/seq_ctrl_cells.json scripts/netlist_to_spice.py $(SAR_KIT_SPICE)
	python3 scripts/netlist_to_spice.py --top seq_ctrl $< $(SAR_KIT_SPICE) $@

# cosimulation view, with the netlist's pin loads
cells/seq_ctrl_cosim.spice: $(SAR_BUILD)/seq_ctrl_cells.json scripts/type_seq_cosim.py $(SAR_LIBERTY)
	python3 scripts/type_seq_cosim.py $< $(SAR_LIBERTY) $@

# cosimulation deck and the words it expects
benches/seq_cosim.sp: scripts/type_seq_cosim_deck.py
	python3 scripts/type_seq_cosim_deck.py $@
