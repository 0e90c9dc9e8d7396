Rocmac comparator step bench: decisions after railed trials
* ============================================================================
* comp_step.sp   Comparator and latch under stepped node currents
* ============================================================================

.include benches/lib/comp_stage.spice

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

.control
* stepped trials
save v(q) v(node) v(hold) v(net_units)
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
  meas tran hold_now find v(hold) at=$&trelease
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
