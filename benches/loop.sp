Rocmac loop bench: phase margins of the clamp, mirror and DAC loops
* ============================================================================
* loop.sp   Tian loop gain at the clamp, mirror and DAC breaks
* ============================================================================

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

* state 0 is MAC 0 at word 0 and state 1 MAC 16 at word 23, with test mode
* off; states 2 and 3 repeat them in test mode for the mirror loop alone
.param state = 0
.param heavy = {state - 2*floor(state/2)}
.param testmode = {floor(state/2)}

* supply and bias
vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port so the DC solution is unique
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0

* rows
vact  act_all 0 {vdd*heavy}
xdrv15 act_all rwl15 vbias vdd 0 rwl_driver
xdrv14 act_all rwl14 vbias vdd 0 rwl_driver
xdrv13 act_all rwl13 vbias vdd 0 rwl_driver
xdrv12 act_all rwl12 vbias vdd 0 rwl_driver
xdrv11 act_all rwl11 vbias vdd 0 rwl_driver
xdrv10 act_all rwl10 vbias vdd 0 rwl_driver
xdrv9  act_all rwl9  vbias vdd 0 rwl_driver
xdrv8  act_all rwl8  vbias vdd 0 rwl_driver
xdrv7  act_all rwl7  vbias vdd 0 rwl_driver
xdrv6  act_all rwl6  vbias vdd 0 rwl_driver
xdrv5  act_all rwl5  vbias vdd 0 rwl_driver
xdrv4  act_all rwl4  vbias vdd 0 rwl_driver
xdrv3  act_all rwl3  vbias vdd 0 rwl_driver
xdrv2  act_all rwl2  vbias vdd 0 rwl_driver
xdrv1  act_all rwl1  vbias vdd 0 rwl_driver
xdrv0  act_all rwl0  vbias vdd 0 rwl_driver

* core, clamp loop opened at amp and gate
xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir clamp_out clamp_in vbias vref_clamp vdd 0 rocmac_core

* mirror, loop opened at fol and line, test mode off
xmirror mir node park test_out tm vdd mirror_out mirror_in vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vtm     tm 0 {vdd*testmode}
rtester test_out pin 1k
ctester test_out 0 100p
vpin    pin 0 0.65

* DAC and comparator node
.include benches/lib/dac_stage.spice

* ibalance supplies the DAC's excess (word + 0.5 - MAC units) so that the
* node stays near 0.8 V in both states.
ibalance  0 node {0.5u + 7u*heavy}

* Tian probes, as tian.spice names them
vprobe_clamp  clamp_in  clamp_out  dc 0 ac 0
iprobe_clamp  0 clamp_out  dc 0 ac 0
vprobe_mirror mirror_in mirror_out dc 0 ac 0
iprobe_mirror 0 mirror_out dc 0 ac 0
vprobe_dac    dac_in    dac_out    dc 0 ac 0
iprobe_dac    0 dac_out    dc 0 ac 0

.control
foreach state 0 1 2 3
  alterparam state=$state
  reset
  op
  let node_v = v(node)
  set bias_$state = $curplot
  set loops = ( clamp mirror dac )
  if $state > 1
    set loops = ( mirror )
  end
  foreach loop $loops
.include benches/lib/tian.spice
  end
end

* figures, the mirror margin as the worst of its four states and the DAC's
* as the worse of its two
let pm_mac0_deg         = {$result_clamp_0}.pm
let pm_mac16_deg        = {$result_clamp_1}.pm
let pm_mirror_mac0      = {$result_mirror_0}.pm
let pm_mirror_mac16     = {$result_mirror_1}.pm
let pm_dac_word0        = {$result_dac_0}.pm
let pm_dac_word23       = {$result_dac_1}.pm
let pm_mirror_tm_mac0   = {$result_mirror_2}.pm
let pm_mirror_tm_mac16  = {$result_mirror_3}.pm
let pm_mirror_off       = (pm_mirror_mac0 + pm_mirror_mac16 - abs(pm_mirror_mac0 - pm_mirror_mac16))/2
let pm_mirror_tm        = (pm_mirror_tm_mac0 + pm_mirror_tm_mac16 - abs(pm_mirror_tm_mac0 - pm_mirror_tm_mac16))/2
let pm_mirror_deg       = (pm_mirror_off + pm_mirror_tm - abs(pm_mirror_off - pm_mirror_tm))/2
let pm_dac_deg          = (pm_dac_word0 + pm_dac_word23 - abs(pm_dac_word0 - pm_dac_word23))/2
let fu_clamp_mac0_mhz   = {$result_clamp_0}.fu_mhz
let fu_clamp_mac16_mhz  = {$result_clamp_1}.fu_mhz
let fu_mirror_mac0_mhz  = {$result_mirror_0}.fu_mhz
let fu_mirror_mac16_mhz = {$result_mirror_1}.fu_mhz
let fu_dac_word0_mhz    = {$result_dac_0}.fu_mhz
let fu_dac_word23_mhz   = {$result_dac_1}.fu_mhz
let node_mac0_v         = {$bias_0}.node_v
let node_mac16_v        = {$bias_1}.node_v
print pm_mac0_deg pm_mac16_deg pm_mirror_deg pm_dac_deg
print pm_mirror_mac0 pm_mirror_mac16 pm_mirror_tm_mac0 pm_mirror_tm_mac16 pm_dac_word0 pm_dac_word23
print fu_clamp_mac0_mhz fu_clamp_mac16_mhz fu_mirror_mac0_mhz fu_mirror_mac16_mhz fu_dac_word0_mhz fu_dac_word23_mhz
print node_mac0_v node_mac16_v
.endc
.end
