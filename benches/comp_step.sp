Rocmac comparator step bench: decisions after railed trials
* ============================================================================
* comp_step.sp   Comparator and latch under stepped node currents
* ============================================================================

.include benches/lib/bias.spice

.param td = 6n
.param iu = 1

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* unit current of this corner: one read port at a typical rbl level
xunit unit_drain vbias vdd 0 rocmac_bias_replica
vunit unit_drain 0 0.47

* comparator and latch
xcomp node clk clkd outp outn vdd 0 cur_comp
xlatch outp outn clk q qb vdd 0 sa_latch

* 10 MHz clock through 500 ohm with 200 ps edges
vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_s clk 500

* Net current into the node in units, changed 1 ns after each rising clkd as
* the controller changes the DAC word: -7.5 to +0.5, -15.5 to +0.5 and +3.5
* to -0.5, each pair twice.
vnet net_units 0 pwl(0 -7.5
+ {100n+td} -7.5  {101n+td} 0.5
+ {200n+td} 0.5   {201n+td} -7.5
+ {300n+td} -7.5  {301n+td} 0.5
+ {400n+td} 0.5   {401n+td} -15.5
+ {500n+td} -15.5 {501n+td} 0.5
+ {600n+td} 0.5   {601n+td} -15.5
+ {700n+td} -15.5 {701n+td} 0.5
+ {800n+td} 0.5   {801n+td} 3.5
+ {900n+td} 3.5   {901n+td} -0.5
+ {1000n+td} -0.5 {1001n+td} 3.5
+ {1100n+td} 3.5  {1101n+td} -0.5)

* Node source: the net current is sourced from vdd or sunk to vss on top of
* one standing unit on each side, and each side loses its current within
* about 0.1 V of its rail. The mirror's and DAC's cascodes would stop the
* node earlier, so a railed node here is the harder case for the reset.
* 40 fF and 20 Mohm stand for the two output drains.
bsource vdd node i = 1e-6*{iu}*(max(v(net_units), 0) + 1)*(1 - exp(-max(v(vdd) - v(node), 0)/0.1))
bsink   node 0   i = 1e-6*{iu}*(max(-v(net_units), 0) + 1)*(1 - exp(-max(v(node), 0)/0.1))
cdrains node 0 40f
rdrains node drains_level 20meg
vdrains drains_level 0 0.8

.control
* unit current and t_d at this corner
op
let iunit_ua = -1e6*i(vunit)
set iu = "$&iunit_ua"
set iunit_ua = "$&iunit_ua"
save v(clk) v(clkd) v(vdd)
tran 0.2n 160n
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
set half = "$&half"
meas tran td_s trig v(clk) val=$half fall=1 targ v(clkd) val=$half rise=1
let td_ns = 1e9*td_s
set td = "$&td_s"
set td_ns = "$&td_ns"

* stepped trials
alterparam td = $td
alterparam iu = $iu
reset
save v(q) v(node) v(xcomp.hold) v(net_units)
tran 0.2n 1.25u

* Each decision is read 40 ns after the falling edge. The release is the
* rising edge that ends the reset after each step. release_mv takes the
* trials within half a unit, release_all_mv every trial, whose far ones
* carry the switch's drop at up to 15.5 units.
let wrong_decisions = 0
let release_mv = 0
let release_all_mv = 0
foreach period 1 2 3 4 5 6 7 8 9 10 11 12
  let tdec = $period*100n
  let tread = tdec + 40n
  let trelease = tdec - 50n
  meas tran net_now find v(net_units) at=$&tdec
  meas tran q_now find v(q) at=$&tread
  meas tran node_now find v(node) at=$&trelease
  meas tran hold_now find v(xcomp.hold) at=$&trelease
  if (net_now gt 0) ne (q_now gt $half)
    let wrong_decisions = wrong_decisions + 1
  end
  let release_now = 1e3*(node_now - hold_now)
  let release_{$period}_mv = release_now
  if $period > 1
    if abs(release_now) > release_all_mv
      let release_all_mv = abs(release_now)
    end
    if abs(net_now) < 0.6
      if abs(release_now) > release_mv
        let release_mv = abs(release_now)
      end
    end
  end
end

let td_ns = $td_ns
let iunit_ua = $iunit_ua
print wrong_decisions release_mv release_all_mv td_ns iunit_ua
print release_2_mv release_3_mv release_4_mv release_5_mv release_6_mv release_7_mv
print release_8_mv release_9_mv release_10_mv release_11_mv release_12_mv
.endc
.end
