* ============================================================================
* comp_offset.spice   Flip current of the comparator and latch
* ============================================================================

* A copy of the comparator and latch whose node is fed by a bench current
* and loaded by the two output drains (estimated 40 fF). The flip current is
* found by bisection over single strobes and written to offset.dat.
xcomp onode oclk oclkd outp outn ohold vdd 0 cur_comp
xlatch outp outn oclk q qb vdd 0 sa_latch
cdrains onode 0 40f
iinj 0 onode 0
vclk oclk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk oclk_s oclk 500

.control
set lo = -2e-6
set hi = 2e-6
repeat 12
  let midv = ($lo + $hi)/2
  set mid = "$&midv"
  alter iinj dc = $mid
  save v(q) v(vdd)
  tran 0.5n 112n
  let last = length(v(q)) - 1
  let qnow = v(q)[last]
  let half = v(vdd)[last]/2
  if qnow > half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy
end
let ioffset = ($lo + $hi)/2
set wr_singlescale
set wr_vecnames
wrdata offset.dat ioffset
.endc
