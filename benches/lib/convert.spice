* ============================================================================
* convert.spice   Body of the conversion benches
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include cells/rocmac_column.spice
.include cells/sar_ctrl_cosim.spice

* The deck sets tw (writes), tact (rows switch), ttm (tm moves from tm0 to
* tm1), tstart (start rises) and rsource (series resistance of the vbias
* source). The figures assume the first rising clkd after start near 705 ns.
.param rsource = 1

* supply and bias
vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias rsource={rsource}

* writes and activations
xrows wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wbl wblb vdd 0 rocmac_rows mac={mac} tw={tw} ta={tact}

* 10 MHz clock, reset and start, through 500 ohm with 200 ps edges
* rst_n starts high and falls after time zero, so that the cosimulated
* controller sees the edge, and stays low across the rising clkd near 105 ns.
vclk   clk_s   0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk   clk_s   clk   500
vrst   rst_s   0 pwl(0 {vdd} 5n {vdd} 5.2n 0 150n 0 150.2n {vdd})
rrst   rst_s   rst_n 500
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+100n} {vdd} {tstart+100.2n} 0)
rstart start_s start 500
vtm    tm_s    0 pwl(0 {tm0*vdd} {ttm} {tm0*vdd} {ttm+200p} {tm1*vdd})
rtm    tm_s    tm    500

* MAC and start time as nodes, for the figures
vmac   macv    0 {mac}
rmac   macv    0 1meg
vtst   tstartv 0 {tstart*1e6}
rtst   tstartv 0 1meg

* column
xcol vdd 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column

* loads: tester on test_out, logic inputs on the code
xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vbias) v(xcol.node) v(xcol.hold) v(vdd) v(macv) v(tstartv)
+ v(xcol.dac4) v(xcol.dac3) v(xcol.dac2) v(xcol.dac1) v(xcol.dac0)
tran 2n 1.32u
meas tran tdone when v(done)=0.9 rise=1
meas tran c4 find v(code4) at=1.3u
meas tran c3 find v(code3) at=1.3u
meas tran c2 find v(code2) at=1.3u
meas tran c1 find v(code1) at=1.3u
meas tran c0 find v(code0) at=1.3u
meas tran vsupply find v(vdd) at=1.3u
let half = vsupply/2
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
meas tran macval find v(macv) at=1.3u
meas tran doneval find v(done) at=1.3u
let code_error = abs(code - macval)

* A conversion that never ends leaves the reset code, which MAC 0 would
* take for a pass.
if doneval < half
  let code_error = 99
end
print code code_error

* DAC bits high at any time between the end of reset and start: a reset
* controller holds word 0
meas tran tstartus find v(tstartv) at=100n
let tidle = 1e-6*tstartus - 10n
meas tran d4 max v(xcol.dac4) from=200n to=$&tidle
meas tran d3 max v(xcol.dac3) from=200n to=$&tidle
meas tran d2 max v(xcol.dac2) from=200n to=$&tidle
meas tran d1 max v(xcol.dac1) from=200n to=$&tidle
meas tran d0 max v(xcol.dac0) from=200n to=$&tidle
let idle_word = 16*(d4 gt half) + 8*(d3 gt half) + 4*(d2 gt half) + 2*(d1 gt half) + (d0 gt half)
print idle_word

* vbias at each decision against its level before act, and the node minus
* the reset level at each release whose trial is within half a unit (the
* words follow the controller's rule for this MAC)
meas tran vb_idle find v(vbias) at=440n
let vbias_dip_mv = 0
let release_mv = 0
let result = 0
let trial = 0
while trial < 5
  let weight = 2^(4 - trial)
  let word = result + weight - 1
  if macval > word + 0.5
    let result = result + weight
  end
  let tdec = 800n + trial*100n
  let trel = 750n + trial*100n
  meas tran vb_dec find v(vbias) at=$&tdec
  meas tran node_rel find v(xcol.node) at=$&trel
  meas tran hold_rel find v(xcol.hold) at=$&trel
  if 1e3*abs(vb_dec - vb_idle) > vbias_dip_mv
    let vbias_dip_mv = 1e3*abs(vb_dec - vb_idle)
  end
  if abs(macval - word - 0.5) < 0.6
    if 1e3*abs(node_rel - hold_rel) > release_mv
      let release_mv = 1e3*abs(node_rel - hold_rel)
    end
  end
  let trial = trial + 1
end
print vbias_dip_mv release_mv
.endc
