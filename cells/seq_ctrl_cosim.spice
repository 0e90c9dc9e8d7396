* ============================================================================
* seq_ctrl_cosim.spice   Array sequencer cosimulated in Icarus
* ============================================================================

* Typed out by scripts/type_seq_cosim.py from the synthesised netlist.

.subckt seq_ctrl clk rst_n start cmp act63 act62 act61 act60 act59 act58 act57 act56 act55 act54
+ act53 act52 act51 act50 act49 act48 act47 act46 act45 act44 act43 act42 act41 act40 act39 act38
+ act37 act36 act35 act34 act33 act32 act31 act30 act29 act28 act27 act26 act25 act24 act23 act22
+ act21 act20 act19 act18 act17 act16 act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5
+ act4 act3 act2 act1 act0 abits1 abits0 wsum wsigned rows15 rows14 rows13 rows12 rows11 rows10
+ rows9 rows8 rows7 rows6 rows5 rows4 rows3 rows2 rows1 rows0 dac4 dac3 dac2 dac1 dac0 sel3 sel2
+ sel1 sel0 result31 result30 result29 result28 result27 result26 result25 result24 result23
+ result22 result21 result20 result19 result18 result17 result16 result15 result14 result13 result12
+ result11 result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0
+ done vdd vss

* input receivers
xrx_clk      clk      vss vss vdd vdd clk_n      sky130_fd_sc_hd__inv_1
xrx_rst_n    rst_n    vss vss vdd vdd rst_n_n    sky130_fd_sc_hd__inv_1
xrx_start    start    vss vss vdd vdd start_n    sky130_fd_sc_hd__inv_1
xrx_cmp      cmp      vss vss vdd vdd cmp_n      sky130_fd_sc_hd__inv_1
xrx_act63    act63    vss vss vdd vdd act63_n    sky130_fd_sc_hd__inv_1
xrx_act62    act62    vss vss vdd vdd act62_n    sky130_fd_sc_hd__inv_1
xrx_act61    act61    vss vss vdd vdd act61_n    sky130_fd_sc_hd__inv_1
xrx_act60    act60    vss vss vdd vdd act60_n    sky130_fd_sc_hd__inv_1
xrx_act59    act59    vss vss vdd vdd act59_n    sky130_fd_sc_hd__inv_1
xrx_act58    act58    vss vss vdd vdd act58_n    sky130_fd_sc_hd__inv_1
xrx_act57    act57    vss vss vdd vdd act57_n    sky130_fd_sc_hd__inv_1
xrx_act56    act56    vss vss vdd vdd act56_n    sky130_fd_sc_hd__inv_1
xrx_act55    act55    vss vss vdd vdd act55_n    sky130_fd_sc_hd__inv_1
xrx_act54    act54    vss vss vdd vdd act54_n    sky130_fd_sc_hd__inv_1
xrx_act53    act53    vss vss vdd vdd act53_n    sky130_fd_sc_hd__inv_1
xrx_act52    act52    vss vss vdd vdd act52_n    sky130_fd_sc_hd__inv_1
xrx_act51    act51    vss vss vdd vdd act51_n    sky130_fd_sc_hd__inv_1
xrx_act50    act50    vss vss vdd vdd act50_n    sky130_fd_sc_hd__inv_1
xrx_act49    act49    vss vss vdd vdd act49_n    sky130_fd_sc_hd__inv_1
xrx_act48    act48    vss vss vdd vdd act48_n    sky130_fd_sc_hd__inv_1
xrx_act47    act47    vss vss vdd vdd act47_n    sky130_fd_sc_hd__inv_1
xrx_act46    act46    vss vss vdd vdd act46_n    sky130_fd_sc_hd__inv_1
xrx_act45    act45    vss vss vdd vdd act45_n    sky130_fd_sc_hd__inv_1
xrx_act44    act44    vss vss vdd vdd act44_n    sky130_fd_sc_hd__inv_1
xrx_act43    act43    vss vss vdd vdd act43_n    sky130_fd_sc_hd__inv_1
xrx_act42    act42    vss vss vdd vdd act42_n    sky130_fd_sc_hd__inv_1
xrx_act41    act41    vss vss vdd vdd act41_n    sky130_fd_sc_hd__inv_1
xrx_act40    act40    vss vss vdd vdd act40_n    sky130_fd_sc_hd__inv_1
xrx_act39    act39    vss vss vdd vdd act39_n    sky130_fd_sc_hd__inv_1
xrx_act38    act38    vss vss vdd vdd act38_n    sky130_fd_sc_hd__inv_1
xrx_act37    act37    vss vss vdd vdd act37_n    sky130_fd_sc_hd__inv_1
xrx_act36    act36    vss vss vdd vdd act36_n    sky130_fd_sc_hd__inv_1
xrx_act35    act35    vss vss vdd vdd act35_n    sky130_fd_sc_hd__inv_1
xrx_act34    act34    vss vss vdd vdd act34_n    sky130_fd_sc_hd__inv_1
xrx_act33    act33    vss vss vdd vdd act33_n    sky130_fd_sc_hd__inv_1
xrx_act32    act32    vss vss vdd vdd act32_n    sky130_fd_sc_hd__inv_1
xrx_act31    act31    vss vss vdd vdd act31_n    sky130_fd_sc_hd__inv_1
xrx_act30    act30    vss vss vdd vdd act30_n    sky130_fd_sc_hd__inv_1
xrx_act29    act29    vss vss vdd vdd act29_n    sky130_fd_sc_hd__inv_1
xrx_act28    act28    vss vss vdd vdd act28_n    sky130_fd_sc_hd__inv_1
xrx_act27    act27    vss vss vdd vdd act27_n    sky130_fd_sc_hd__inv_1
xrx_act26    act26    vss vss vdd vdd act26_n    sky130_fd_sc_hd__inv_1
xrx_act25    act25    vss vss vdd vdd act25_n    sky130_fd_sc_hd__inv_1
xrx_act24    act24    vss vss vdd vdd act24_n    sky130_fd_sc_hd__inv_1
xrx_act23    act23    vss vss vdd vdd act23_n    sky130_fd_sc_hd__inv_1
xrx_act22    act22    vss vss vdd vdd act22_n    sky130_fd_sc_hd__inv_1
xrx_act21    act21    vss vss vdd vdd act21_n    sky130_fd_sc_hd__inv_1
xrx_act20    act20    vss vss vdd vdd act20_n    sky130_fd_sc_hd__inv_1
xrx_act19    act19    vss vss vdd vdd act19_n    sky130_fd_sc_hd__inv_1
xrx_act18    act18    vss vss vdd vdd act18_n    sky130_fd_sc_hd__inv_1
xrx_act17    act17    vss vss vdd vdd act17_n    sky130_fd_sc_hd__inv_1
xrx_act16    act16    vss vss vdd vdd act16_n    sky130_fd_sc_hd__inv_1
xrx_act15    act15    vss vss vdd vdd act15_n    sky130_fd_sc_hd__inv_1
xrx_act14    act14    vss vss vdd vdd act14_n    sky130_fd_sc_hd__inv_1
xrx_act13    act13    vss vss vdd vdd act13_n    sky130_fd_sc_hd__inv_1
xrx_act12    act12    vss vss vdd vdd act12_n    sky130_fd_sc_hd__inv_1
xrx_act11    act11    vss vss vdd vdd act11_n    sky130_fd_sc_hd__inv_1
xrx_act10    act10    vss vss vdd vdd act10_n    sky130_fd_sc_hd__inv_1
xrx_act9     act9     vss vss vdd vdd act9_n     sky130_fd_sc_hd__inv_1
xrx_act8     act8     vss vss vdd vdd act8_n     sky130_fd_sc_hd__inv_1
xrx_act7     act7     vss vss vdd vdd act7_n     sky130_fd_sc_hd__inv_1
xrx_act6     act6     vss vss vdd vdd act6_n     sky130_fd_sc_hd__inv_1
xrx_act5     act5     vss vss vdd vdd act5_n     sky130_fd_sc_hd__inv_1
xrx_act4     act4     vss vss vdd vdd act4_n     sky130_fd_sc_hd__inv_1
xrx_act3     act3     vss vss vdd vdd act3_n     sky130_fd_sc_hd__inv_1
xrx_act2     act2     vss vss vdd vdd act2_n     sky130_fd_sc_hd__inv_1
xrx_act1     act1     vss vss vdd vdd act1_n     sky130_fd_sc_hd__inv_1
xrx_act0     act0     vss vss vdd vdd act0_n     sky130_fd_sc_hd__inv_1
xrx_abits1   abits1   vss vss vdd vdd abits1_n   sky130_fd_sc_hd__inv_1
xrx_abits0   abits0   vss vss vdd vdd abits0_n   sky130_fd_sc_hd__inv_1
xrx_wsum     wsum     vss vss vdd vdd wsum_n     sky130_fd_sc_hd__inv_1
xrx_wsigned  wsigned  vss vss vdd vdd wsigned_n  sky130_fd_sc_hd__inv_1

* rest of the gate-level fan-out
* Liberty pin loads of the synthesised netlist, less the receiver's own gate.
* clk carries every flip-flop's clock pin, because that netlist has no clock tree.
cfan_clk      clk      vss 266f
cfan_rst_n    rst_n    vss 537f
cfan_start    start    vss 4f
cfan_cmp      cmp      vss 49f
cfan_act62    act62    vss 2f
cfan_act61    act61    vss 3f
cfan_act60    act60    vss 5f
cfan_act58    act58    vss 2f
cfan_act57    act57    vss 2f
cfan_act56    act56    vss 5f
cfan_act54    act54    vss 2f
cfan_act53    act53    vss 2f
cfan_act52    act52    vss 5f
cfan_act50    act50    vss 2f
cfan_act49    act49    vss 2f
cfan_act48    act48    vss 5f
cfan_act46    act46    vss 2f
cfan_act45    act45    vss 3f
cfan_act44    act44    vss 5f
cfan_act42    act42    vss 2f
cfan_act41    act41    vss 3f
cfan_act40    act40    vss 5f
cfan_act38    act38    vss 2f
cfan_act37    act37    vss 3f
cfan_act36    act36    vss 5f
cfan_act34    act34    vss 2f
cfan_act33    act33    vss 3f
cfan_act32    act32    vss 5f
cfan_act30    act30    vss 2f
cfan_act29    act29    vss 3f
cfan_act28    act28    vss 5f
cfan_act26    act26    vss 2f
cfan_act25    act25    vss 3f
cfan_act24    act24    vss 5f
cfan_act22    act22    vss 2f
cfan_act21    act21    vss 3f
cfan_act20    act20    vss 5f
cfan_act18    act18    vss 2f
cfan_act17    act17    vss 3f
cfan_act16    act16    vss 5f
cfan_act15    act15    vss 1f
cfan_act14    act14    vss 2f
cfan_act13    act13    vss 3f
cfan_act12    act12    vss 5f
cfan_act10    act10    vss 2f
cfan_act9     act9     vss 3f
cfan_act8     act8     vss 5f
cfan_act6     act6     vss 2f
cfan_act5     act5     vss 3f
cfan_act4     act4     vss 5f
cfan_act2     act2     vss 2f
cfan_act1     act1     vss 2f
cfan_act0     act0     vss 5f
cfan_abits1   abits1   vss 132f
cfan_abits0   abits0   vss 270f

* logic
* The receivers invert, so the model reads their outputs inverted back.
ain [ clk_n rst_n_n start_n cmp_n act63_n act59_n act55_n act51_n act47_n act43_n act39_n act35_n
+ act31_n act27_n act23_n act19_n act15_n act11_n act7_n act3_n act62_n act58_n act54_n act50_n
+ act46_n act42_n act38_n act34_n act30_n act26_n act22_n act18_n act14_n act10_n act6_n act2_n
+ act61_n act57_n act53_n act49_n act45_n act41_n act37_n act33_n act29_n act25_n act21_n act17_n
+ act13_n act9_n act5_n act1_n act60_n act56_n act52_n act48_n act44_n act40_n act36_n act32_n
+ act28_n act24_n act20_n act16_n act12_n act8_n act4_n act0_n abits1_n abits0_n wsum_n wsigned_n ]
+ [ clk_d rst_n_d start_d cmp_d act63_d act59_d act55_d act51_d act47_d act43_d act39_d act35_d
+ act31_d act27_d act23_d act19_d act15_d act11_d act7_d act3_d act62_d act58_d act54_d act50_d
+ act46_d act42_d act38_d act34_d act30_d act26_d act22_d act18_d act14_d act10_d act6_d act2_d
+ act61_d act57_d act53_d act49_d act45_d act41_d act37_d act33_d act29_d act25_d act21_d act17_d
+ act13_d act9_d act5_d act1_d act60_d act56_d act52_d act48_d act44_d act40_d act36_d act32_d
+ act28_d act24_d act20_d act16_d act12_d act8_d act4_d act0_d abits1_d abits0_d wsum_d wsigned_d ]
+ seq_ctrl_in
alogic [ ~clk_d ~rst_n_d ~start_d ~cmp_d ~act63_d ~act59_d ~act55_d ~act51_d ~act47_d ~act43_d
+ ~act39_d ~act35_d ~act31_d ~act27_d ~act23_d ~act19_d ~act15_d ~act11_d ~act7_d ~act3_d ~act62_d
+ ~act58_d ~act54_d ~act50_d ~act46_d ~act42_d ~act38_d ~act34_d ~act30_d ~act26_d ~act22_d ~act18_d
+ ~act14_d ~act10_d ~act6_d ~act2_d ~act61_d ~act57_d ~act53_d ~act49_d ~act45_d ~act41_d ~act37_d
+ ~act33_d ~act29_d ~act25_d ~act21_d ~act17_d ~act13_d ~act9_d ~act5_d ~act1_d ~act60_d ~act56_d
+ ~act52_d ~act48_d ~act44_d ~act40_d ~act36_d ~act32_d ~act28_d ~act24_d ~act20_d ~act16_d ~act12_d
+ ~act8_d ~act4_d ~act0_d ~abits1_d ~abits0_d ~wsum_d ~wsigned_d ] [ rows15_d rows14_d rows13_d
+ rows12_d rows11_d rows10_d rows9_d rows8_d rows7_d rows6_d rows5_d rows4_d rows3_d rows2_d rows1_d
+ rows0_d dac4_d dac3_d dac2_d dac1_d dac0_d sel3_d sel2_d sel1_d sel0_d result31_d result30_d
+ result29_d result28_d result27_d result26_d result25_d result24_d result23_d result22_d result21_d
+ result20_d result19_d result18_d result17_d result16_d result15_d result14_d result13_d result12_d
+ result11_d result10_d result9_d result8_d result7_d result6_d result5_d result4_d result3_d
+ result2_d result1_d result0_d done_d ] seq_ctrl_logic
aout [ rows15_d rows14_d rows13_d rows12_d rows11_d rows10_d rows9_d rows8_d rows7_d rows6_d rows5_d
+ rows4_d rows3_d rows2_d rows1_d rows0_d dac4_d dac3_d dac2_d dac1_d dac0_d sel3_d sel2_d sel1_d
+ sel0_d result31_d result30_d result29_d result28_d result27_d result26_d result25_d result24_d
+ result23_d result22_d result21_d result20_d result19_d result18_d result17_d result16_d result15_d
+ result14_d result13_d result12_d result11_d result10_d result9_d result8_d result7_d result6_d
+ result5_d result4_d result3_d result2_d result1_d result0_d done_d ] [ rows15_a rows14_a rows13_a
+ rows12_a rows11_a rows10_a rows9_a rows8_a rows7_a rows6_a rows5_a rows4_a rows3_a rows2_a rows1_a
+ rows0_a dac4_a dac3_a dac2_a dac1_a dac0_a sel3_a sel2_a sel1_a sel0_a result31_a result30_a
+ result29_a result28_a result27_a result26_a result25_a result24_a result23_a result22_a result21_a
+ result20_a result19_a result18_a result17_a result16_a result15_a result14_a result13_a result12_a
+ result11_a result10_a result9_a result8_a result7_a result6_a result5_a result4_a result3_a
+ result2_a result1_a result0_a done_a ] seq_ctrl_out

* One threshold and no unknown band, because a clock passing through x
* would give the model two rising edges.
.model seq_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* signoff substitutes $ROOT and links the model into each run folder, so the
* view runs only under signoff. The 300 ps delay stands for clock to Q.
.model seq_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_ctrl_cosim.vvp"] delay=300p

* output drivers
xbuf_rows15a   rows15_a   vss vss vdd vdd rows15_b   sky130_fd_sc_hd__inv_2
xbuf_rows15b   rows15_b   vss vss vdd vdd rows15     sky130_fd_sc_hd__inv_2
xbuf_rows14a   rows14_a   vss vss vdd vdd rows14_b   sky130_fd_sc_hd__inv_2
xbuf_rows14b   rows14_b   vss vss vdd vdd rows14     sky130_fd_sc_hd__inv_2
xbuf_rows13a   rows13_a   vss vss vdd vdd rows13_b   sky130_fd_sc_hd__inv_2
xbuf_rows13b   rows13_b   vss vss vdd vdd rows13     sky130_fd_sc_hd__inv_2
xbuf_rows12a   rows12_a   vss vss vdd vdd rows12_b   sky130_fd_sc_hd__inv_2
xbuf_rows12b   rows12_b   vss vss vdd vdd rows12     sky130_fd_sc_hd__inv_2
xbuf_rows11a   rows11_a   vss vss vdd vdd rows11_b   sky130_fd_sc_hd__inv_2
xbuf_rows11b   rows11_b   vss vss vdd vdd rows11     sky130_fd_sc_hd__inv_2
xbuf_rows10a   rows10_a   vss vss vdd vdd rows10_b   sky130_fd_sc_hd__inv_2
xbuf_rows10b   rows10_b   vss vss vdd vdd rows10     sky130_fd_sc_hd__inv_2
xbuf_rows9a    rows9_a    vss vss vdd vdd rows9_b    sky130_fd_sc_hd__inv_2
xbuf_rows9b    rows9_b    vss vss vdd vdd rows9      sky130_fd_sc_hd__inv_2
xbuf_rows8a    rows8_a    vss vss vdd vdd rows8_b    sky130_fd_sc_hd__inv_2
xbuf_rows8b    rows8_b    vss vss vdd vdd rows8      sky130_fd_sc_hd__inv_2
xbuf_rows7a    rows7_a    vss vss vdd vdd rows7_b    sky130_fd_sc_hd__inv_2
xbuf_rows7b    rows7_b    vss vss vdd vdd rows7      sky130_fd_sc_hd__inv_2
xbuf_rows6a    rows6_a    vss vss vdd vdd rows6_b    sky130_fd_sc_hd__inv_2
xbuf_rows6b    rows6_b    vss vss vdd vdd rows6      sky130_fd_sc_hd__inv_2
xbuf_rows5a    rows5_a    vss vss vdd vdd rows5_b    sky130_fd_sc_hd__inv_2
xbuf_rows5b    rows5_b    vss vss vdd vdd rows5      sky130_fd_sc_hd__inv_2
xbuf_rows4a    rows4_a    vss vss vdd vdd rows4_b    sky130_fd_sc_hd__inv_2
xbuf_rows4b    rows4_b    vss vss vdd vdd rows4      sky130_fd_sc_hd__inv_2
xbuf_rows3a    rows3_a    vss vss vdd vdd rows3_b    sky130_fd_sc_hd__inv_2
xbuf_rows3b    rows3_b    vss vss vdd vdd rows3      sky130_fd_sc_hd__inv_2
xbuf_rows2a    rows2_a    vss vss vdd vdd rows2_b    sky130_fd_sc_hd__inv_2
xbuf_rows2b    rows2_b    vss vss vdd vdd rows2      sky130_fd_sc_hd__inv_2
xbuf_rows1a    rows1_a    vss vss vdd vdd rows1_b    sky130_fd_sc_hd__inv_2
xbuf_rows1b    rows1_b    vss vss vdd vdd rows1      sky130_fd_sc_hd__inv_2
xbuf_rows0a    rows0_a    vss vss vdd vdd rows0_b    sky130_fd_sc_hd__inv_2
xbuf_rows0b    rows0_b    vss vss vdd vdd rows0      sky130_fd_sc_hd__inv_2
xbuf_dac4a     dac4_a     vss vss vdd vdd dac4_b     sky130_fd_sc_hd__inv_2
xbuf_dac4b     dac4_b     vss vss vdd vdd dac4       sky130_fd_sc_hd__inv_2
xbuf_dac3a     dac3_a     vss vss vdd vdd dac3_b     sky130_fd_sc_hd__inv_2
xbuf_dac3b     dac3_b     vss vss vdd vdd dac3       sky130_fd_sc_hd__inv_2
xbuf_dac2a     dac2_a     vss vss vdd vdd dac2_b     sky130_fd_sc_hd__inv_2
xbuf_dac2b     dac2_b     vss vss vdd vdd dac2       sky130_fd_sc_hd__inv_2
xbuf_dac1a     dac1_a     vss vss vdd vdd dac1_b     sky130_fd_sc_hd__inv_2
xbuf_dac1b     dac1_b     vss vss vdd vdd dac1       sky130_fd_sc_hd__inv_2
xbuf_dac0a     dac0_a     vss vss vdd vdd dac0_b     sky130_fd_sc_hd__inv_2
xbuf_dac0b     dac0_b     vss vss vdd vdd dac0       sky130_fd_sc_hd__inv_2
xbuf_sel3a     sel3_a     vss vss vdd vdd sel3_b     sky130_fd_sc_hd__inv_2
xbuf_sel3b     sel3_b     vss vss vdd vdd sel3       sky130_fd_sc_hd__inv_2
xbuf_sel2a     sel2_a     vss vss vdd vdd sel2_b     sky130_fd_sc_hd__inv_2
xbuf_sel2b     sel2_b     vss vss vdd vdd sel2       sky130_fd_sc_hd__inv_2
xbuf_sel1a     sel1_a     vss vss vdd vdd sel1_b     sky130_fd_sc_hd__inv_2
xbuf_sel1b     sel1_b     vss vss vdd vdd sel1       sky130_fd_sc_hd__inv_2
xbuf_sel0a     sel0_a     vss vss vdd vdd sel0_b     sky130_fd_sc_hd__inv_2
xbuf_sel0b     sel0_b     vss vss vdd vdd sel0       sky130_fd_sc_hd__inv_2
xbuf_result31a result31_a vss vss vdd vdd result31_b sky130_fd_sc_hd__inv_2
xbuf_result31b result31_b vss vss vdd vdd result31   sky130_fd_sc_hd__inv_2
xbuf_result30a result30_a vss vss vdd vdd result30_b sky130_fd_sc_hd__inv_2
xbuf_result30b result30_b vss vss vdd vdd result30   sky130_fd_sc_hd__inv_2
xbuf_result29a result29_a vss vss vdd vdd result29_b sky130_fd_sc_hd__inv_2
xbuf_result29b result29_b vss vss vdd vdd result29   sky130_fd_sc_hd__inv_2
xbuf_result28a result28_a vss vss vdd vdd result28_b sky130_fd_sc_hd__inv_2
xbuf_result28b result28_b vss vss vdd vdd result28   sky130_fd_sc_hd__inv_2
xbuf_result27a result27_a vss vss vdd vdd result27_b sky130_fd_sc_hd__inv_2
xbuf_result27b result27_b vss vss vdd vdd result27   sky130_fd_sc_hd__inv_2
xbuf_result26a result26_a vss vss vdd vdd result26_b sky130_fd_sc_hd__inv_2
xbuf_result26b result26_b vss vss vdd vdd result26   sky130_fd_sc_hd__inv_2
xbuf_result25a result25_a vss vss vdd vdd result25_b sky130_fd_sc_hd__inv_2
xbuf_result25b result25_b vss vss vdd vdd result25   sky130_fd_sc_hd__inv_2
xbuf_result24a result24_a vss vss vdd vdd result24_b sky130_fd_sc_hd__inv_2
xbuf_result24b result24_b vss vss vdd vdd result24   sky130_fd_sc_hd__inv_2
xbuf_result23a result23_a vss vss vdd vdd result23_b sky130_fd_sc_hd__inv_2
xbuf_result23b result23_b vss vss vdd vdd result23   sky130_fd_sc_hd__inv_2
xbuf_result22a result22_a vss vss vdd vdd result22_b sky130_fd_sc_hd__inv_2
xbuf_result22b result22_b vss vss vdd vdd result22   sky130_fd_sc_hd__inv_2
xbuf_result21a result21_a vss vss vdd vdd result21_b sky130_fd_sc_hd__inv_2
xbuf_result21b result21_b vss vss vdd vdd result21   sky130_fd_sc_hd__inv_2
xbuf_result20a result20_a vss vss vdd vdd result20_b sky130_fd_sc_hd__inv_2
xbuf_result20b result20_b vss vss vdd vdd result20   sky130_fd_sc_hd__inv_2
xbuf_result19a result19_a vss vss vdd vdd result19_b sky130_fd_sc_hd__inv_2
xbuf_result19b result19_b vss vss vdd vdd result19   sky130_fd_sc_hd__inv_2
xbuf_result18a result18_a vss vss vdd vdd result18_b sky130_fd_sc_hd__inv_2
xbuf_result18b result18_b vss vss vdd vdd result18   sky130_fd_sc_hd__inv_2
xbuf_result17a result17_a vss vss vdd vdd result17_b sky130_fd_sc_hd__inv_2
xbuf_result17b result17_b vss vss vdd vdd result17   sky130_fd_sc_hd__inv_2
xbuf_result16a result16_a vss vss vdd vdd result16_b sky130_fd_sc_hd__inv_2
xbuf_result16b result16_b vss vss vdd vdd result16   sky130_fd_sc_hd__inv_2
xbuf_result15a result15_a vss vss vdd vdd result15_b sky130_fd_sc_hd__inv_2
xbuf_result15b result15_b vss vss vdd vdd result15   sky130_fd_sc_hd__inv_2
xbuf_result14a result14_a vss vss vdd vdd result14_b sky130_fd_sc_hd__inv_2
xbuf_result14b result14_b vss vss vdd vdd result14   sky130_fd_sc_hd__inv_2
xbuf_result13a result13_a vss vss vdd vdd result13_b sky130_fd_sc_hd__inv_2
xbuf_result13b result13_b vss vss vdd vdd result13   sky130_fd_sc_hd__inv_2
xbuf_result12a result12_a vss vss vdd vdd result12_b sky130_fd_sc_hd__inv_2
xbuf_result12b result12_b vss vss vdd vdd result12   sky130_fd_sc_hd__inv_2
xbuf_result11a result11_a vss vss vdd vdd result11_b sky130_fd_sc_hd__inv_2
xbuf_result11b result11_b vss vss vdd vdd result11   sky130_fd_sc_hd__inv_2
xbuf_result10a result10_a vss vss vdd vdd result10_b sky130_fd_sc_hd__inv_2
xbuf_result10b result10_b vss vss vdd vdd result10   sky130_fd_sc_hd__inv_2
xbuf_result9a  result9_a  vss vss vdd vdd result9_b  sky130_fd_sc_hd__inv_2
xbuf_result9b  result9_b  vss vss vdd vdd result9    sky130_fd_sc_hd__inv_2
xbuf_result8a  result8_a  vss vss vdd vdd result8_b  sky130_fd_sc_hd__inv_2
xbuf_result8b  result8_b  vss vss vdd vdd result8    sky130_fd_sc_hd__inv_2
xbuf_result7a  result7_a  vss vss vdd vdd result7_b  sky130_fd_sc_hd__inv_2
xbuf_result7b  result7_b  vss vss vdd vdd result7    sky130_fd_sc_hd__inv_2
xbuf_result6a  result6_a  vss vss vdd vdd result6_b  sky130_fd_sc_hd__inv_2
xbuf_result6b  result6_b  vss vss vdd vdd result6    sky130_fd_sc_hd__inv_2
xbuf_result5a  result5_a  vss vss vdd vdd result5_b  sky130_fd_sc_hd__inv_2
xbuf_result5b  result5_b  vss vss vdd vdd result5    sky130_fd_sc_hd__inv_2
xbuf_result4a  result4_a  vss vss vdd vdd result4_b  sky130_fd_sc_hd__inv_2
xbuf_result4b  result4_b  vss vss vdd vdd result4    sky130_fd_sc_hd__inv_2
xbuf_result3a  result3_a  vss vss vdd vdd result3_b  sky130_fd_sc_hd__inv_2
xbuf_result3b  result3_b  vss vss vdd vdd result3    sky130_fd_sc_hd__inv_2
xbuf_result2a  result2_a  vss vss vdd vdd result2_b  sky130_fd_sc_hd__inv_2
xbuf_result2b  result2_b  vss vss vdd vdd result2    sky130_fd_sc_hd__inv_2
xbuf_result1a  result1_a  vss vss vdd vdd result1_b  sky130_fd_sc_hd__inv_2
xbuf_result1b  result1_b  vss vss vdd vdd result1    sky130_fd_sc_hd__inv_2
xbuf_result0a  result0_a  vss vss vdd vdd result0_b  sky130_fd_sc_hd__inv_2
xbuf_result0b  result0_b  vss vss vdd vdd result0    sky130_fd_sc_hd__inv_2
xbuf_donea     done_a     vss vss vdd vdd done_b     sky130_fd_sc_hd__inv_2
xbuf_doneb     done_b     vss vss vdd vdd done       sky130_fd_sc_hd__inv_2

.ends seq_ctrl
