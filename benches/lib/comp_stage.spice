* ============================================================================
* comp_stage.spice   Comparator and latch on a bench-driven node
* ============================================================================

* The deck that includes this file gives vnet, the net current into the node
* in units, and its own measures after the control block below.

.include benches/lib/bias.spice

.param td = 6n
.param iu = 1

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* unit current of this corner: one read port at a typical rbl level
xunit unit_drain vbias vdd 0 rocmac_bias_replica
vunit unit_drain 0 0.47

* comparator and latch
xcomp node clk clkd outp outn hold vdd 0 cur_comp
xlatch outp outn clk q qb vdd 0 sa_latch

* 10 MHz clock through 500 ohm with 200 ps edges
vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_s clk 500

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
alterparam td = $td
alterparam iu = $iu
reset
.endc
