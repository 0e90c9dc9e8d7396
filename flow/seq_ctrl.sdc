# ============================================================================
# seq_ctrl.sdc   Timing constraints of the array sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------------

# clkd, the conversion clock inverted and delayed
create_clock -name clk -period 100 [get_ports clk]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# drivers and loads
# ----------------------------------------------------------------------------

# clkd and cmp come from cur_comp and the latch, as for the SAR controller.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2  -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2  -pin X [get_ports {start rst_n act[*] abits[*] wsum wsigned}]

# each DAC bit, row and select drives one minimum inverter
set_load 0.005 [get_ports {dac[*] rows[*] sel[*]}]

# array logic
set_load 0.010 [get_ports {result[*] done}]

# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

# cmp is stable from 2 ns before the edge until 90 ns after it.
set_input_delay -clock clk -max 98 [get_ports cmp]
set_input_delay -clock clk -min 90 [get_ports cmp]

# start, rst_n and the inputs registered with start change on the conversion
# clock's rise, 40 to 55 ns after clkd's edge.
set_input_delay -clock clk -max 55 [get_ports {start rst_n act[*] abits[*] wsum wsigned}]
set_input_delay -clock clk -min 40 [get_ports {start rst_n act[*] abits[*] wsum wsigned}]

# ----------------------------------------------------------------------------
# outputs
# ----------------------------------------------------------------------------

# The DAC word, the rows and the selects must settle within the 45 ns reset
# phase after the edge.
set_output_delay -clock clk -max 55 [get_ports {dac[*] rows[*] sel[*]}]
set_output_delay -clock clk -min 0  [get_ports {dac[*] rows[*] sel[*]}]

# result and done are taken by the array's logic on the next rising edge of
# the conversion clock, 50 ns less t_d after clkd's edge.
set_output_delay -clock clk -max 60 [get_ports {result[*] done}]
set_output_delay -clock clk -min 0  [get_ports {result[*] done}]
