* ============================================================================
* startup.spice   Body of the start-up benches
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include cells/rocmac_column.spice
.include cells/sar_ctrl_cosim.spice

* Supply ramps in 200 ns (90 % at 180 ns). rst_n is held until then, the
* weights are written from 230 ns, all rows rise at 430 ns and start two
* periods later.

.param tramp = 200n
.param t90 = {0.9*tramp}
.param tact = {t90 + 250n}
.param tstart = {tact + 200n}

vdd   vdd 0 pwl(0 0 {tramp} {vdd})
xbias vbias vref_clamp vdd 0 rocmac_bias

xrows wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wbl wblb vdd 0 rocmac_rows mac={mac} tw={t90 + 50n} ta={tact}

vclk   clk_s   0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk   clk_s   clk   500
vrst   rst_s   0 pwl(0 0 {t90} 0 {t90+200p} {vdd})
rrst   rst_s   rst_n 500
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+100n} {vdd} {tstart+100.2n} 0)
rstart start_s start 500
vtm    tm      0 0

* MAC and the 90 % instant as nodes, for the figures
vmac macv 0 {mac}
rmac macv 0 1meg
vt90 t90v 0 {t90*1e6}
rt90 t90v 0 1meg
vtst tstartv 0 {tstart*1e6}
rtst tstartv 0 1meg

* column
xcol vdd 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column

* loads: tester on test_out, logic inputs on the code
xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

.option method=gear

.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcol.rbl) v(vdd) v(macv) v(t90v) v(tstartv)
+ v(xcol.dac4) v(xcol.dac3) v(xcol.dac2) v(xcol.dac1) v(xcol.dac0)
tran 2n 2.5u
meas tran tdone when v(done)=0.9 rise=1
meas tran c4 find v(code4) at=2.45u
meas tran c3 find v(code3) at=2.45u
meas tran c2 find v(code2) at=2.45u
meas tran c1 find v(code1) at=2.45u
meas tran c0 find v(code0) at=2.45u
meas tran vsupply find v(vdd) at=2.45u
meas tran macval find v(macv) at=2.45u
meas tran t90us find v(t90v) at=2.45u
meas tran rblfinal find v(xcol.rbl) at=2.5u
let half = vsupply/2
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let rbldev = abs(v(xcol.rbl) - rblfinal)
meas tran tsettle when rbldev=2m cross=last
let settle_us = 1e6*max(tdone, tsettle) - t90us
if code ne macval
  let settle_us = 99
end
let code_error = abs(code - macval)
print settle_us code code_error

* DAC bits high at any time between the end of reset and start
meas tran tstartus find v(tstartv) at=100n
let tidle = 1e-6*tstartus - 10n
let treset = 1e-6*t90us + 50n
meas tran d4 max v(xcol.dac4) from=$&treset to=$&tidle
meas tran d3 max v(xcol.dac3) from=$&treset to=$&tidle
meas tran d2 max v(xcol.dac2) from=$&treset to=$&tidle
meas tran d1 max v(xcol.dac1) from=$&treset to=$&tidle
meas tran d0 max v(xcol.dac0) from=$&treset to=$&tidle
let idle_word = 16*(d4 gt half) + 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
print idle_word
.endc
