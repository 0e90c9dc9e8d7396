Rocmac power bench: MAC 16 converted back to back, controller as kit cells
* ============================================================================
* power.sp   Column supply power at 10 MHz, all rows active
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include cells/rocmac_column.spice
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

* column
xcol vdd 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column

* loads: tester on test_out, logic inputs on the code
xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

.control
save i(vdd) v(vdd) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 2.41u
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
.endc
.end
