Rocmac convert bench: one conversion of MAC {mac} through the whole column
* ============================================================================
* convert.sp   Whole-column conversion of one MAC value
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include cells/rocmac_core.spice
.include cells/rocmac_column.spice
.include cells/sar_ctrl_cosim.spice

* Timing: reset until 80 ns, writes from 100 ns, act at 450 ns, start from
* 650 ns. The first rising clkd that sees start comes two periods after act.

.param tact = 450n
.param tstart = 650n

* supply and bias
vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* writes and activations
xrows wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wbl wblb vdd 0 rocmac_rows mac={mac} tw=100n ta={tact}

* 10 MHz clock, reset and start, through 500 ohm with 200 ps edges
vclk   clk_s   0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk   clk_s   clk   500
vrst   rst_s   0 pwl(0 0 80n 0 80.2n {vdd})
rrst   rst_s   rst_n 500
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+100n} {vdd} {tstart+100.2n} 0)
rstart start_s start 500
vtm    tm      0 0

* MAC as a node, for the figure
vmac   macv    0 {mac}
rmac   macv    0 1meg

* column
xcol vdd 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column

* loads: tester on test_out, logic inputs on the code
rtester test_out pin 1k
ctester test_out 0 100p
vpin pin 0 0.5
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cdone done 0 10f

.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vbias) v(clk) v(xcol.node) v(xcol.xcomp.ref) v(vdd) v(macv)
tran 1n 1.32u
meas tran tdone when v(done)=0.9 rise=1
meas tran c4 find v(code4) at=1.3u
meas tran c3 find v(code3) at=1.3u
meas tran c2 find v(code2) at=1.3u
meas tran c1 find v(code1) at=1.3u
meas tran c0 find v(code0) at=1.3u
meas tran vsupply find v(vdd) at=1.3u
let half = vsupply/2
let code = 16*(c4 > half) + 8*(c3 > half) + 4*(c2 > half) + 2*(c1 > half) + (c0 > half)
meas tran macval find v(macv) at=1.3u
let code_error = abs(code - macval)
print code code_error
.endc
.end
