Rocmac DAC loop bench: phase margin of the drawn DAC's regulated drain
* ============================================================================
* dac_loop.sp   Tian loop gain of the DAC drain alone
* ============================================================================

.include benches/lib/bias.spice

* heavy = 0 is word 0, heavy = 1 is word 23
.param heavy = 0

* supply and bias
vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* DAC and comparator node
.include benches/lib/dac_stage.spice

* With no mirror, isupply brings the DAC's whole current (word + 1.5 units
* of 1 uA) so that the node stays near 0.8 V at both words.
isupply 0 node {1.5u + 23u*heavy}

* Tian probe, as tian.spice names it
vprobe_dac dac_in  dac_out dc 0 ac 0
iprobe_dac 0       dac_out dc 0 ac 0

.control
foreach state 0 1
  alterparam heavy=$state
  reset
  op
  let node_v = v(node)
  set bias_$state = $curplot
  set loop = dac
.include benches/lib/tian.spice
end

* figures, the margin as the worse of the two words
let pm_dac_word0      = {$result_dac_0}.pm
let pm_dac_word23     = {$result_dac_1}.pm
let pm_dac_deg        = (pm_dac_word0 + pm_dac_word23 - abs(pm_dac_word0 - pm_dac_word23))/2
let fu_dac_word0_mhz  = {$result_dac_0}.fu_mhz
let fu_dac_word23_mhz = {$result_dac_1}.fu_mhz
let node_word0_v      = {$bias_0}.node_v
let node_word23_v     = {$bias_1}.node_v
print pm_dac_deg pm_dac_word0 pm_dac_word23
print fu_dac_word0_mhz fu_dac_word23_mhz
print node_word0_v node_word23_v
.endc
.end
