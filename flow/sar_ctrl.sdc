# ============================================================================
# sar_ctrl.sdc   Timing constraints of the SAR controller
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

# clkd leaves cur_comp through a 2/1 um inverter, and cmp through the latch's
# minimum NOR gate, so both are modelled by the nearest kit cells.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2  -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2  -pin X [get_ports {start rst_n}]

# each bit drives one minimum inverter of ref_dac
set_load 0.005 [get_ports {dac[*]}]

# array logic
set_load 0.010 [get_ports {code[*] done}]

# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

# t_d is 5.0 to 8.9 ns over the corners and longer at the crossing of ss,
# 1.62 V and 85 C, where it is 10.3 ns with clkd unloaded (Rocmac column
# datasheet, section 2). The windows below take t_d of up to 11 ns.

# cmp settles within a couple of ns of the conversion clock's fall, t_d before
# the rising clkd edge, and holds until the next fall, 100 ns less t_d after
# the edge. It is taken as stable from 2 ns before the edge until 89 ns after
# it.
set_input_delay -clock clk -max 98 [get_ports cmp]
set_input_delay -clock clk -min 89 [get_ports cmp]

# start and rst_n change on the conversion clock's rise, 50 ns less t_d after
# clkd's edge. The window of 39 to 55 ns covers that and the logic's own
# clock-to-output delay.
set_input_delay -clock clk -max 55 [get_ports {start rst_n}]
set_input_delay -clock clk -min 39 [get_ports {start rst_n}]

# ----------------------------------------------------------------------------
# outputs
# ----------------------------------------------------------------------------

# The DAC word must settle within the 45 ns reset phase after the edge.
set_output_delay -clock clk -max 55 [get_ports {dac[*]}]
set_output_delay -clock clk -min 0  [get_ports {dac[*]}]

# code and done are taken by the array's logic on the next rising edge of the
# conversion clock, 50 ns less t_d after clkd's edge, so at least 39 ns after
# it.
set_output_delay -clock clk -max 61 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0  [get_ports {code[*] done}]
