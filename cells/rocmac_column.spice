* ============================================================================
* rocmac_column.spice   Rocmac column top level
* ============================================================================

.subckt rocmac_column vdd vss clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out

* row drivers
xdrv15 act15 rwl15 vbias vdd vss rwl_driver
xdrv14 act14 rwl14 vbias vdd vss rwl_driver
xdrv13 act13 rwl13 vbias vdd vss rwl_driver
xdrv12 act12 rwl12 vbias vdd vss rwl_driver
xdrv11 act11 rwl11 vbias vdd vss rwl_driver
xdrv10 act10 rwl10 vbias vdd vss rwl_driver
xdrv9  act9  rwl9  vbias vdd vss rwl_driver
xdrv8  act8  rwl8  vbias vdd vss rwl_driver
xdrv7  act7  rwl7  vbias vdd vss rwl_driver
xdrv6  act6  rwl6  vbias vdd vss rwl_driver
xdrv5  act5  rwl5  vbias vdd vss rwl_driver
xdrv4  act4  rwl4  vbias vdd vss rwl_driver
xdrv3  act3  rwl3  vbias vdd vss rwl_driver
xdrv2  act2  rwl2  vbias vdd vss rwl_driver
xdrv1  act1  rwl1  vbias vdd vss rwl_driver
xdrv0  act0  rwl0  vbias vdd vss rwl_driver

* cells and clamp, loop break joined
xcore wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp_clamp amp_clamp vbias vref_clamp vdd vss rocmac_core

* mirror, loop break joined
xmirror mir node test_out tm line line vbias vdd vss out_mirror

* reference DAC, loop break joined
xdac dac0 dac1 dac2 dac3 dac4 node amp_dac amp_dac vbias vref_clamp vdd vss ref_dac

* comparator and latch
xcomp node clk clkd outp outn vdd vss cur_comp
xlatch outp outn clk cmp cmpb vdd vss sa_latch

* controller, clocked by clkd
xsar clkd rst_n start cmp dac4 dac3 dac2 dac1 dac0 code4 code3 code2 code1 code0 done vdd vss sar_ctrl

* estimated wires
cmir_wire  mir  vss 10f
cnode_wire node vss 10f

.ends rocmac_column
