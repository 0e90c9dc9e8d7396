* ============================================================================
* sar_ctrl_cosim.spice   SAR controller cosimulated in Icarus
* ============================================================================

.subckt sar_ctrl clk rst_n start cmp dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 done vdd vss

* input receivers
xrx_clk     clk     vss vss vdd vdd  clk_n   sky130_fd_sc_hd__inv_1
xrx_rst     rst_n   vss vss vdd vdd  rst_n_n sky130_fd_sc_hd__inv_1
xrx_start   start   vss vss vdd vdd  start_n sky130_fd_sc_hd__inv_1
xrx_cmp     cmp     vss vss vdd vdd  cmp_n   sky130_fd_sc_hd__inv_1

* rest of the gate-level fan-out
* Liberty pin loads of the synthesised netlist, less the receiver's own gate.
cfan_clk   clk   vss 26f
cfan_rst   rst_n vss 55f
cfan_start start vss 4f
cfan_cmp   cmp   vss 12f

* logic
* The receivers invert, so the model reads their outputs inverted back.
ain  [clk_n rst_n_n start_n cmp_n] [clk_d rst_n_d start_d cmp_d] sar_ctrl_in
alogic [~clk_d ~rst_n_d ~start_d ~cmp_d]
+      [dac4_d dac3_d dac2_d dac1_d dac0_d code4_d code3_d code2_d code1_d code0_d done_d] sar_ctrl_logic
aout [dac4_d dac3_d dac2_d dac1_d dac0_d code4_d code3_d code2_d code1_d code0_d done_d]
+    [dac4_a dac3_a dac2_a dac1_a dac0_a code4_a code3_a code2_a code1_a code0_a done_a] sar_ctrl_out

* One threshold and no unknown band, because a clock passing through x
* would give the model two rising edges.
.model sar_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* signoff substitutes $ROOT and links the model into each run folder, so the
* view runs only under signoff. The 300 ps delay stands for clock to Q.
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=300p

* output drivers
xbuf_dac4a  dac4_a  vss vss vdd vdd  dac4_b  sky130_fd_sc_hd__inv_2
xbuf_dac4b  dac4_b  vss vss vdd vdd  dac4    sky130_fd_sc_hd__inv_2
xbuf_dac3a  dac3_a  vss vss vdd vdd  dac3_b  sky130_fd_sc_hd__inv_2
xbuf_dac3b  dac3_b  vss vss vdd vdd  dac3    sky130_fd_sc_hd__inv_2
xbuf_dac2a  dac2_a  vss vss vdd vdd  dac2_b  sky130_fd_sc_hd__inv_2
xbuf_dac2b  dac2_b  vss vss vdd vdd  dac2    sky130_fd_sc_hd__inv_2
xbuf_dac1a  dac1_a  vss vss vdd vdd  dac1_b  sky130_fd_sc_hd__inv_2
xbuf_dac1b  dac1_b  vss vss vdd vdd  dac1    sky130_fd_sc_hd__inv_2
xbuf_dac0a  dac0_a  vss vss vdd vdd  dac0_b  sky130_fd_sc_hd__inv_2
xbuf_dac0b  dac0_b  vss vss vdd vdd  dac0    sky130_fd_sc_hd__inv_2
xbuf_code4a code4_a vss vss vdd vdd  code4_b sky130_fd_sc_hd__inv_2
xbuf_code4b code4_b vss vss vdd vdd  code4   sky130_fd_sc_hd__inv_2
xbuf_code3a code3_a vss vss vdd vdd  code3_b sky130_fd_sc_hd__inv_2
xbuf_code3b code3_b vss vss vdd vdd  code3   sky130_fd_sc_hd__inv_2
xbuf_code2a code2_a vss vss vdd vdd  code2_b sky130_fd_sc_hd__inv_2
xbuf_code2b code2_b vss vss vdd vdd  code2   sky130_fd_sc_hd__inv_2
xbuf_code1a code1_a vss vss vdd vdd  code1_b sky130_fd_sc_hd__inv_2
xbuf_code1b code1_b vss vss vdd vdd  code1   sky130_fd_sc_hd__inv_2
xbuf_code0a code0_a vss vss vdd vdd  code0_b sky130_fd_sc_hd__inv_2
xbuf_code0b code0_b vss vss vdd vdd  code0   sky130_fd_sc_hd__inv_2
xbuf_donea  done_a  vss vss vdd vdd  done_b  sky130_fd_sc_hd__inv_2
xbuf_doneb  done_b  vss vss vdd vdd  done    sky130_fd_sc_hd__inv_2

.ends sar_ctrl
