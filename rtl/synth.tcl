# ============================================================================
# synth.tcl   Controller logic mapped to sky130_fd_sc_hd cells
# ============================================================================

# SYNTH_TOP names the module and its source rtl/TOP.sv (default sar_ctrl).
set top     [expr {[info exists ::env(SYNTH_TOP)] ? $::env(SYNTH_TOP) : "sar_ctrl"}]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output  build/rtl/${top}_cells

# Probe cells carry metal on every layer and lpflow cells need a second
# supply, so neither may be picked by the mappers.
set avoid {-dont_use *probe* -dont_use *lpflow*}

# elaborate
yosys read_liberty -lib $liberty
yosys read_slang --top $top rtl/$top.sv
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# map to kit cells
yosys dfflibmap -liberty $liberty {*}$avoid
yosys abc -liberty $liberty {*}$avoid
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

# write
yosys write_verilog -noattr -noexpr -nohex -nodec $output.v
yosys write_json $output.json
