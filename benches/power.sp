Rocmac power bench: MAC 16 converted back to back, controller as kit cells
* ============================================================================
* power.sp   Column supply power at 10 MHz, all rows active
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include benches/lib/rocmac_column_supplies.spice
.include build/rtl/sar_ctrl_cells.spice

* The bias generator has a supply of its own, so vdd feeds the column alone.
vdd      vdd      0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vbias vref_clamp vdd_bias 0 rocmac_bias

* all ones written, all rows active at 450 ns, start held high from 650 ns
xrows wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wbl wblb vdd_bias 0 rocmac_rows mac=16 tw=100n ta=450n

vclk   clk_s   0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk   clk_s   clk   500
vrst   rst_s   0 pwl(0 {vdd} 5n {vdd} 5.2n 0 150n 0 150.2n {vdd})
rrst   rst_s   rst_n 500
vstart start_s 0 pwl(0 0 650n 0 650.2n {vdd})
rstart start_s start 500
vtm    tm      0 0

* The column's copy with a supply pin per block, each fed from vdd through
* its own 0 V ammeter, so that the blocks' shares add up to i(vdd).
vsup_drivers    vdd vdd_drivers    0
vsup_core       vdd vdd_core       0
vsup_mirror     vdd vdd_mirror     0
vsup_dac        vdd vdd_dac        0
vsup_comparator vdd vdd_comparator 0
vsup_latch      vdd vdd_latch      0
vsup_controller vdd vdd_controller 0

* column
xcol vdd_drivers vdd_core vdd_mirror vdd_dac vdd_comparator vdd_latch vdd_controller 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column_supplies

* loads: tester on test_out, logic inputs on the code
xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

.control
save i(vdd) v(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vsup_drivers) i(vsup_core) i(vsup_mirror) i(vsup_dac) i(vsup_comparator) i(vsup_latch)
+ i(vsup_controller) i(vdd_bias)
* The step is capped at 0.5 ns. At 1 ns the controller's kit-cell flip-flops
* all flipped on a falling clkd edge with the redrawn comparator, a solver
* artefact that the finer step removes.
tran 1n 2.41u 0 0.5n
* two whole conversions of six clkd periods each
meas tran charge integ i(vdd) from=1.2u to=2.4u
meas tran vsupply find v(vdd) at=2.4u
let total_uw = 1e6*vsupply*abs(charge)/1.2u

* The figure stands only for a column that converts: code 16 held at the
* end of the window, else it is voided with an impossible value.
meas tran c4 find v(code4) at=2.4u
meas tran c3 find v(code3) at=2.4u
meas tran c2 find v(code2) at=2.4u
meas tran c1 find v(code1) at=2.4u
meas tran c0 find v(code0) at=2.4u
let half = vsupply/2
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
if code ne 16
  let total_uw = 1e6
end
print total_uw code

* share of each block, same window
meas tran q_drivers integ i(vsup_drivers) from=1.2u to=2.4u
meas tran q_core integ i(vsup_core) from=1.2u to=2.4u
meas tran q_mirror integ i(vsup_mirror) from=1.2u to=2.4u
meas tran q_dac integ i(vsup_dac) from=1.2u to=2.4u
meas tran q_comparator integ i(vsup_comparator) from=1.2u to=2.4u
meas tran q_latch integ i(vsup_latch) from=1.2u to=2.4u
meas tran q_controller integ i(vsup_controller) from=1.2u to=2.4u
let drivers_uw = 1e6*vsupply*q_drivers/1.2u
let core_uw = 1e6*vsupply*q_core/1.2u
let mirror_uw = 1e6*vsupply*q_mirror/1.2u
let dac_uw = 1e6*vsupply*q_dac/1.2u
let comparator_uw = 1e6*vsupply*q_comparator/1.2u
let latch_uw = 1e6*vsupply*q_latch/1.2u
let controller_uw = 1e6*vsupply*q_controller/1.2u
print drivers_uw core_uw mirror_uw dac_uw comparator_uw latch_uw controller_uw

* The bench's bias generator has its own supply and is not in total_uw.
meas tran q_bias integ i(vdd_bias) from=1.2u to=2.4u
let bench_bias_uw = 1e6*vsupply*abs(q_bias)/1.2u
print bench_bias_uw
.endc
.end
