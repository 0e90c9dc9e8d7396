Rocmac compare step bench: decisions of the drawn comparator and latch
* ============================================================================
* compare_step.sp   Drawn comparator and latch after railed trials
* ============================================================================

.include benches/lib/comp_stage.spice

* Net current into the node in units, changed 1 ns after each rising clkd as
* the controller changes the DAC word: -15.5 to +0.5 and to -0.5, then +7.5
* to +0.5 and to -0.5, the whole sequence twice.
vnet net_units 0 pwl(0 -15.5
+ {100n+td}  -15.5 {101n+td}  0.5
+ {200n+td}  0.5   {201n+td}  -15.5
+ {300n+td}  -15.5 {301n+td}  -0.5
+ {400n+td}  -0.5  {401n+td}  7.5
+ {500n+td}  7.5   {501n+td}  0.5
+ {600n+td}  0.5   {601n+td}  7.5
+ {700n+td}  7.5   {701n+td}  -0.5
+ {800n+td}  -0.5  {801n+td}  -15.5
+ {900n+td}  -15.5 {901n+td}  0.5
+ {1000n+td} 0.5   {1001n+td} -15.5
+ {1100n+td} -15.5 {1101n+td} -0.5
+ {1200n+td} -0.5  {1201n+td} 7.5
+ {1300n+td} 7.5   {1301n+td} 0.5
+ {1400n+td} 0.5   {1401n+td} 7.5
+ {1500n+td} 7.5   {1501n+td} -0.5)

.control
* stepped trials
save v(q) v(node) v(clk) v(net_units)
tran 0.2n 1.65u

* Each decision is read 40 ns after the falling edge, railed ones included.
let wrong_decisions = 0
let node_min_v = 10
let node_max_v = -10
foreach period 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let tdec = $period*100n
  let tread = tdec + 40n
  meas tran net_now find v(net_units) at=$&tdec
  meas tran q_now find v(q) at=$&tread
  meas tran node_now find v(node) at=$&tdec
  if (net_now gt 0) ne (q_now gt $half)
    let wrong_decisions = wrong_decisions + 1
  end
  if abs(net_now) < 0.6
    if node_now < node_min_v
      let node_min_v = node_now
    end
    if node_now > node_max_v
      let node_max_v = node_now
    end
  end
end

let td_ns = $td_ns
let iunit_ua = $iunit_ua
print wrong_decisions node_min_v node_max_v td_ns iunit_ua
.endc
.end
