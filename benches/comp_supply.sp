Rocmac comparator supply bench: bias current against the supply, node idle
* ============================================================================
* comp_supply.sp   Comparator bias current over a supply sweep
* ============================================================================

* The clock is held low, so the reset ties the node to hold and no current
* enters it. The comparator's supply current is then its bias alone: the
* core, the reset level and its push-pull output, and the preamplifier.
vsup  vdd 0 {vdd}
vclk  clk 0 0
xcomp node clk clkd outp outn hold vdd 0 cur_comp

.control
* supply swept down from the top of its range, so that each point starts
* from a running core
save i(vsup) v(vdd) v(hold)
dc vsup 1.98 0.90 -0.005

let ibias_ua = -1e6*i(vsup)
let supply = v(vdd)
meas dc i_nominal find ibias_ua at=1.62
meas dc i_low find ibias_ua at=1.55
meas dc hold_nominal find v(hold) at=1.62

* A core that is off at 1.62 V fails the row.
let ibias_1v62_ua = i_nominal
let ibias_1v55_ua = i_low
if ibias_1v62_ua < 1
  let ibias_1v62_ua = 0
  let ibias_drop_pct = 100
else
  let ibias_drop_pct = 100*abs(i_low/i_nominal - 1)
end

* lowest supply at which the current is still within 10 % of its 1.62 V
* value, read from the top down
let ratio = ibias_ua/i_nominal
let k = 0
let last = length(ratio) - 1
let v10 = 0
while k < last
  if ratio[k + 1] < 0.9
    if ratio[k] >= 0.9
      let v10 = supply[k] + (supply[k + 1] - supply[k])*(0.9 - ratio[k])/(ratio[k + 1] - ratio[k])
      let k = last
    end
  end
  let k = k + 1
end
* A sweep that ends above the 10 % point has no figure, and the undefined
* vector below voids the run.
if v10 = 0
  let supply_10pct_v = no_10pct_point
else
  let supply_10pct_v = v10
end
let hold_v = hold_nominal
print ibias_drop_pct ibias_1v62_ua ibias_1v55_ua supply_10pct_v hold_v
.endc
.end
