Rocmac noise bench: input-referred noise of one decision
* ============================================================================
* noise.sp   Decision noise estimated from small-signal noise
* ============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so noise_lsb is an estimate from .noise about the two states of
* a decision, not a simulation of the clocked comparator. The latch's own
* noise is left out, because .noise cannot see a regenerating latch.
*
* The node integrates for T = 50 ns, so the noise current into the held node
* counts as its mean over T: the weight is sinc^2(pi f T) up to 1/T and its
* mean 1/(2 (pi f T)^2) above, where the grid is too coarse for the lobes.
* bandwidth_ratio is that weight's integral against 1/(2T) and must be 1.
* The grid starts at 10 Hz. Flicker noise below 10 kHz is about 1 % of the
* node's variance at tt, MAC 16.

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port; row 0 on act0, the rest on rest
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0
vact0 act0_s 0 0
ract0 act0_s act0 500
vrest rest_s 0 0
rrest rest_s rest 500
xdrv15 rest  rwl15 vbias vdd 0 rwl_driver
xdrv14 rest  rwl14 vbias vdd 0 rwl_driver
xdrv13 rest  rwl13 vbias vdd 0 rwl_driver
xdrv12 rest  rwl12 vbias vdd 0 rwl_driver
xdrv11 rest  rwl11 vbias vdd 0 rwl_driver
xdrv10 rest  rwl10 vbias vdd 0 rwl_driver
xdrv9  rest  rwl9  vbias vdd 0 rwl_driver
xdrv8  rest  rwl8  vbias vdd 0 rwl_driver
xdrv7  rest  rwl7  vbias vdd 0 rwl_driver
xdrv6  rest  rwl6  vbias vdd 0 rwl_driver
xdrv5  rest  rwl5  vbias vdd 0 rwl_driver
xdrv4  rest  rwl4  vbias vdd 0 rwl_driver
xdrv3  rest  rwl3  vbias vdd 0 rwl_driver
xdrv2  rest  rwl2  vbias vdd 0 rwl_driver
xdrv1  rest  rwl1  vbias vdd 0 rwl_driver
xdrv0  act0  rwl0  vbias vdd 0 rwl_driver

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp amp vbias vref_clamp vdd 0 rocmac_core

* mirror, DAC and comparator joined as in the column
xmirror mir conv park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vtm     tm 0 0
rtester test_out pin 1k
vpin    pin 0 0.5
vconv   conv node 0
xdac    d0 d1 d2 d3 d4 dout amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
vdout   node dout 0
cnode_wire node 0 10f
xcomp   node clk clkd outp outn hold vdd 0 cur_comp
xlatch  outp outn clk q qb vdd 0 sa_latch

* clock and DAC word, static
vclk clk_s 0 0
rclk clk_s clk 500
vd0  d0_s 0 0
rd0  d0_s d0 500
vd1  d1_s 0 0
rd1  d1_s d1 500
vd2  d2_s 0 0
rd2  d2_s d2 500
vd3  d3_s 0 0
rd3  d3_s d3 500
vd4  d4 0 0

* Node hold for the integrating state: a noiseless 1 S transconductance ties
* the node to vhold at every frequency, so vsense carries the short-circuit
* noise current. Its gain is set to 0 for the reset state.
vhold hold_level 0 dc 0.8 ac 1
vsense node held 0
ghold held 0 node hold_level 1
iin   0 node dc 0 ac 0

* current sensors, 1 V per A
hnode   inode   0 vsense 1
hcolumn icolumn 0 vconv  1
hdac    idac    0 vdout  1

* Poly resistor check: the preamplifier's load against an ideal resistor of
* the value measured, both fed 1 nA. The kit's poly resistors are subcircuits
* and must be shown to make thermal noise. A lone 0.35/170 resistor gave
* 3.119e-13 A/rtHz at tt, 27 C, equal to sqrt(4kT/R) for its 170.38 kohm,
* and at tt each preamplifier load gives 0.26 mV rms of the 2.3 mV at the
* preamplifier's output here.
ipoly  0 poly_r dc 1n ac 1
xpoly  poly_r 0 0 sky130_fd_pr__res_high_po_0p35 l=190
iideal 0 ideal_r dc 1n ac 1
rideal ideal_r 0 190k

* KLU breaks .noise
.options sparse

.control
set grid = "dec 20 10 10g"
set window = 50e-9

* ----------------------------------------------------------------------------
* poly resistor noise
* ----------------------------------------------------------------------------

op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let rpoly = v(poly_r)/1e-9
set rpoly = "$&rpoly"
alter rideal resistance = $rpoly
noise v(poly_r) ipoly lin 2 1meg 2meg
setplot previous
let poly_density = inoise_spectrum[0]
set poly_plot = $curplot
noise v(ideal_r) iideal lin 2 1meg 2meg
setplot previous
let res_noise_ratio = {$poly_plot}.poly_density/inoise_spectrum[0]
let r_poly_kohm = $rpoly/1e3
set check_plot = $curplot

* ----------------------------------------------------------------------------
* unit current, node held during integration
* ----------------------------------------------------------------------------

alter vclk dc = $vsup
op
let hold_v = v(hold)
set hold_v = "$&hold_v"
alter vhold dc = $hold_v
op
let iconv0 = i(vconv)
set zero_plot = $curplot
alter vact0 dc = $vsup
op
let iunit = i(vconv) - {$zero_plot}.iconv0
set unit_plot = $curplot
alter vact0 dc = 0

* ----------------------------------------------------------------------------
* decision noise at MAC 0, word 0 and at MAC 16, word 15
* ----------------------------------------------------------------------------

foreach mac 0 16
  let level = $vsup*$mac/16
  set level = "$&level"
  alter vact0 dc = $level
  alter vrest dc = $level
  alter vd0 dc = $level
  alter vd1 dc = $level
  alter vd2 dc = $level
  alter vd3 dc = $level

  * integrating state
  alter vclk dc = $vsup
  alter ghold gain = 1
  op
  let hold_v = v(hold)
  set hold_v = "$&hold_v"
  alter vhold dc = $hold_v
  op

  * node capacitance and preamplifier response
  ac lin 1 1meg 1meg
  let c_node = abs(imag(i(vsense)))/(2*pi*1e6)
  set cap_plot = $curplot
  ac $grid
  let f = real(frequency)
  let x = pi*f*$window
  let gain = v(outp) - v(outn)
  let ratio = gain/gain[0]
  let inband = f le 1/$window
  let sinc2 = inband*(sin(x)/x)^2 + (1 - inband)/(2*x^2)
  let cds = inband*abs(1 - ratio*exp(j(2*x)))^2 + (1 - inband)*(1 + abs(ratio)^2)
  let gain_dc = abs(gain[0])
  let weight_sum = integ(sinc2)
  let bandwidth_ratio = 2*$window*weight_sum[length(weight_sum) - 1]
  set ac_plot = $curplot

  * Current noise into the held node, weighted by the integrator. The column
  * part holds the cells, clamp and mirror, the DAC part the DAC, and both
  * carry the bench's vbias noise, which largely cancels in the node's total.
  noise v(inode) iin $grid
  setplot previous
  let var = integ(onoise_spectrum^2*{$ac_plot}.sinc2)
  let node_a = sqrt(var[length(var) - 1])
  set node_plot = $curplot
  noise v(icolumn) iin $grid
  setplot previous
  let var = integ(onoise_spectrum^2*{$ac_plot}.sinc2)
  let column_a = sqrt(var[length(var) - 1])
  set column_plot = $curplot
  noise v(idac) iin $grid
  setplot previous
  let var = integ(onoise_spectrum^2*{$ac_plot}.sinc2)
  let dac_a = sqrt(var[length(var) - 1])
  set dac_plot = $curplot

  * The node samples hold at release and the preamplifier compares it with
  * hold T later, so hold's noise is weighted by |1 - H(f)/H(0) exp(j 2 pi f T)|^2,
  * H being the preamplifier's response. Above 1/T the weight is its mean.
  noise v(hold) iin $grid
  setplot previous
  let hold_density2 = onoise_spectrum^2
  let var = integ(hold_density2*{$ac_plot}.cds)
  let hold_v = sqrt(var[length(var) - 1])
  set hold_plot = $curplot

  * preamplifier output noise less hold's share, sampled by the latch
  noise v(outp, outn) iin $grid
  setplot previous
  let own = onoise_spectrum^2 - abs({$ac_plot}.gain)^2*{$hold_plot}.hold_density2
  let var = integ(own)
  let preamp_v = sqrt(var[length(var) - 1])/{$ac_plot}.gain_dc
  set preamp_plot = $curplot

  * reset state: node minus hold as the switch opens
  alter vclk dc = 0
  alter ghold gain = 0
  op
  noise v(node, hold) iin $grid
  setplot previous
  let var = integ(onoise_spectrum^2)
  let sampling_v = sqrt(var[length(var) - 1])

  * in LSB, one unit current over the window into the node's capacitance
  let iunit = {$unit_plot}.iunit
  let vlsb = iunit*$window/{$cap_plot}.c_node
  let node_lsb = {$node_plot}.node_a/iunit
  let column_lsb = {$column_plot}.column_a/iunit
  let dac_lsb = {$dac_plot}.dac_a/iunit
  let hold_lsb = {$hold_plot}.hold_v/vlsb
  let preamp_lsb = {$preamp_plot}.preamp_v/vlsb
  let sampling_lsb = sampling_v/vlsb
  let total_lsb = sqrt(node_lsb^2 + hold_lsb^2 + preamp_lsb^2 + sampling_lsb^2)
  let c_node_ff = 1e15*{$cap_plot}.c_node
  let gain_dc = {$ac_plot}.gain_dc
  let bandwidth_ratio = {$ac_plot}.bandwidth_ratio
  set result_{$mac} = $curplot
end

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------

let noise_mac0_lsb     = {$result_0}.total_lsb
let noise_mac16_lsb    = {$result_16}.total_lsb
let noise_lsb          = (noise_mac0_lsb + noise_mac16_lsb + abs(noise_mac0_lsb - noise_mac16_lsb))/2
let node_mac0_lsb      = {$result_0}.node_lsb
let node_mac16_lsb     = {$result_16}.node_lsb
let column_mac0_lsb    = {$result_0}.column_lsb
let column_mac16_lsb   = {$result_16}.column_lsb
let dac_mac0_lsb       = {$result_0}.dac_lsb
let dac_mac16_lsb      = {$result_16}.dac_lsb
let hold_mac0_lsb      = {$result_0}.hold_lsb
let hold_mac16_lsb     = {$result_16}.hold_lsb
let preamp_mac0_lsb    = {$result_0}.preamp_lsb
let preamp_mac16_lsb   = {$result_16}.preamp_lsb
let sampling_mac0_lsb  = {$result_0}.sampling_lsb
let sampling_mac16_lsb = {$result_16}.sampling_lsb
let iunit_ua           = 1e6*{$unit_plot}.iunit
let c_node_ff          = {$result_0}.c_node_ff
let preamp_gain        = {$result_0}.gain_dc
let bandwidth_ratio    = {$result_0}.bandwidth_ratio
let res_noise_ratio    = {$check_plot}.res_noise_ratio
let r_poly_kohm        = {$check_plot}.r_poly_kohm

* A silent poly resistor or a grid that misweights white noise voids the
* estimate, so either fails the row.
if abs(res_noise_ratio - 1) > 0.05
  let noise_lsb = 99
end
if abs(bandwidth_ratio - 1) > 0.02
  let noise_lsb = 99
end

print noise_lsb noise_mac0_lsb noise_mac16_lsb
print node_mac0_lsb node_mac16_lsb column_mac0_lsb column_mac16_lsb dac_mac0_lsb dac_mac16_lsb
print hold_mac0_lsb hold_mac16_lsb preamp_mac0_lsb preamp_mac16_lsb sampling_mac0_lsb sampling_mac16_lsb
print iunit_ua c_node_ff preamp_gain bandwidth_ratio res_noise_ratio r_poly_kohm
.endc
.end
