Rocmac steering bench: column change and row step against a held select
* ============================================================================
* steer.sp   Column change on the shared node, paired runs
* ============================================================================

* Four cores share the row drivers and the node, as in the array. Mirror B,
* the column converted before, holds the node until the rising clkd near
* 506 ns registers its last decision and selects mirror A. C and D stay
* parked. A then converts MAC {mac} on the SAR words of that MAC, fed as timed
* sources from 506 ns, with its decisions at 600 to 1000 ns. Every core holds
* the same weights, so B leaves the node as A would have.
.param mac = 16

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd vdd 0 {vdd}
vmac macv 0 {mac}
rmac macv 0 1meg

* vbias from about 1.2 kohm, three bench generators in parallel
xbias0 vbias vref_clamp vdd 0 rocmac_bias
xbias1 vbias vref_clamp vdd 0 rocmac_bias
xbias2 vbias vref_clamp vdd 0 rocmac_bias

* ----------------------------------------------------------------------------
* weights: 0 everywhere at the operating point, rows 0 to mac-1 written to 1
* ----------------------------------------------------------------------------

.subckt steer_write wwl w=0
vpick pick 0 pwl(0 {vdd} 5n {vdd} 5.2n {w*vdd} 80n {w*vdd} 80.2n 0)
rpick pick wwl 500
.ends steer_write

* each core has its own bit lines, as in the array
vwbl  wbl_s  0 pwl(0 0 10n 0 10.2n {vdd} 90n {vdd} 90.2n 0)
vwblb wblb_s 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rwbl_a wbl_s wbl_a 500
rwbl_b wbl_s wbl_b 500
rwbl_c wbl_s wbl_c 500
rwbl_d wbl_s wbl_d 500
rwblb_a wblb_s wblb_a 500
rwblb_b wblb_s wblb_b 500
rwblb_c wblb_s wblb_c 500
rwblb_d wblb_s wblb_d 500

xw15 wwl15 steer_write w={15 < mac}
xw14 wwl14 steer_write w={14 < mac}
xw13 wwl13 steer_write w={13 < mac}
xw12 wwl12 steer_write w={12 < mac}
xw11 wwl11 steer_write w={11 < mac}
xw10 wwl10 steer_write w={10 < mac}
xw9  wwl9  steer_write w={9 < mac}
xw8  wwl8  steer_write w={8 < mac}
xw7  wwl7  steer_write w={7 < mac}
xw6  wwl6  steer_write w={6 < mac}
xw5  wwl5  steer_write w={5 < mac}
xw4  wwl4  steer_write w={4 < mac}
xw3  wwl3  steer_write w={3 < mac}
xw2  wwl2  steer_write w={2 < mac}
xw1  wwl1  steer_write w={1 < mac}
xw0  wwl0  steer_write w={0 < mac}

* ----------------------------------------------------------------------------
* clock, and the select and rows registered on clkd as the sequencer does
* ----------------------------------------------------------------------------

vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_s clk 500
vrst rst_s 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_s rst_n 500

* The control block moves these sources between runs: swap_d rises before the
* clkd edge that swaps, held keeps A selected throughout, act_d rises before
* the clkd edge that steps the rows, and early keeps the rows active.
vswap swap_s 0 pwl(0 0 450n 0 450.2n {vdd})
rswap swap_s swap_d 500
vheld held_s 0 0
rheld held_s held 500
vact  act_s 0 pwl(0 0 250n 0 250.2n {vdd})
ract  act_s act_d 500
vearly early_s 0 {vdd}
rearly early_s early 500

* The two registers stand for the sequencer's, which the array cosimulates.
* Kit flip-flops changed state at a falling clkd edge when the solver stepped
* 1 to 2 ns, so the registers are digital and drive kit gates.
ain   [clkd swap_d act_d rst_n] [clkd_d swap_dd act_dd rst_dd] steer_in
asel  swap_dd clkd_d null ~rst_dd sel_qd null steer_reg
arows act_dd  clkd_d null ~rst_dd act_qd null steer_reg
aout  [sel_qd act_qd] [sel_q act_q] steer_out
.model steer_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model steer_reg d_dff clk_delay=300p set_delay=300p reset_delay=300p rise_delay=10p fall_delay=10p
.model steer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

xsel_or   sel_q held 0 0 vdd vdd sel_a sky130_fd_sc_hd__or2_1
xsel_inv  sel_a 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1
xrows_or  act_q early 0 0 vdd vdd act sky130_fd_sc_hd__or2_4

* ----------------------------------------------------------------------------
* row drivers, four cores, four mirrors and the park sink
* ----------------------------------------------------------------------------

xdrv15 act rwl15 vbias vdd 0 rwl_driver
xdrv14 act rwl14 vbias vdd 0 rwl_driver
xdrv13 act rwl13 vbias vdd 0 rwl_driver
xdrv12 act rwl12 vbias vdd 0 rwl_driver
xdrv11 act rwl11 vbias vdd 0 rwl_driver
xdrv10 act rwl10 vbias vdd 0 rwl_driver
xdrv9  act rwl9  vbias vdd 0 rwl_driver
xdrv8  act rwl8  vbias vdd 0 rwl_driver
xdrv7  act rwl7  vbias vdd 0 rwl_driver
xdrv6  act rwl6  vbias vdd 0 rwl_driver
xdrv5  act rwl5  vbias vdd 0 rwl_driver
xdrv4  act rwl4  vbias vdd 0 rwl_driver
xdrv3  act rwl3  vbias vdd 0 rwl_driver
xdrv2  act rwl2  vbias vdd 0 rwl_driver
xdrv1  act rwl1  vbias vdd 0 rwl_driver
xdrv0  act rwl0  vbias vdd 0 rwl_driver

xcore_a wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl_a wblb_a rbl_a mir_a amp_a amp_a vbias vref_clamp vdd 0 rocmac_core
xcore_b wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl_b wblb_b rbl_b mir_b amp_b amp_b vbias vref_clamp vdd 0 rocmac_core
xcore_c wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl_c wblb_c rbl_c mir_c amp_c amp_c vbias vref_clamp vdd 0 rocmac_core
xcore_d wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl_d wblb_d rbl_d mir_d amp_d amp_d vbias vref_clamp vdd 0 rocmac_core

xmirror_a mir_a node park test_out 0 sel_a line_a line_a vbias vdd 0 out_mirror
xmirror_b mir_b node park test_out 0 sel_b line_b line_b vbias vdd 0 out_mirror
xmirror_c mir_c node park test_out 0 0     line_c line_c vbias vdd 0 out_mirror
xmirror_d mir_d node park test_out 0 0     line_d line_d vbias vdd 0 out_mirror
xpark park vdd 0 park_sink
rtester test_out pin 1k
vpin pin 0 0.5

cmir_a mir_a 0 10f
cmir_b mir_b 0 10f
cmir_c mir_c 0 10f
cmir_d mir_d 0 10f

* ----------------------------------------------------------------------------
* DAC on the SAR words of section 4, comparator and latch
* ----------------------------------------------------------------------------

* word k of the conversion and its result so far
.param word0 = 15
.param res1 = {mac > 15.5 ? 16 : 0}
.param word1 = {res1 + 7}
.param res2 = {mac > word1 + 0.5 ? res1 + 8 : res1}
.param word2 = {res2 + 3}
.param res3 = {mac > word2 + 0.5 ? res2 + 4 : res2}
.param word3 = {res3 + 1}
.param res4 = {mac > word3 + 0.5 ? res3 + 2 : res3}
.param word4 = {res4}

.subckt steer_bit d w0=0 w1=0 w2=0 w3=0 w4=0 weight=1
.param b0 = {floor(w0/weight) - 2*floor(w0/(2*weight))}
.param b1 = {floor(w1/weight) - 2*floor(w1/(2*weight))}
.param b2 = {floor(w2/weight) - 2*floor(w2/(2*weight))}
.param b3 = {floor(w3/weight) - 2*floor(w3/(2*weight))}
.param b4 = {floor(w4/weight) - 2*floor(w4/(2*weight))}
* B's last two trials use the same words as A's
vbit src 0 pwl(0 {b3*vdd} 406n {b3*vdd} 406.2n {b4*vdd} 506n {b4*vdd} 506.2n {b0*vdd}
+ 606n {b0*vdd} 606.2n {b1*vdd} 706n {b1*vdd} 706.2n {b2*vdd}
+ 806n {b2*vdd} 806.2n {b3*vdd} 906n {b3*vdd} 906.2n {b4*vdd})
rbit src d 500
.ends steer_bit

xbit0 d0 steer_bit w0={word0} w1={word1} w2={word2} w3={word3} w4={word4} weight=1
xbit1 d1 steer_bit w0={word0} w1={word1} w2={word2} w3={word3} w4={word4} weight=2
xbit2 d2 steer_bit w0={word0} w1={word1} w2={word2} w3={word3} w4={word4} weight=4
xbit3 d3 steer_bit w0={word0} w1={word1} w2={word2} w3={word3} w4={word4} weight=8
xbit4 d4 steer_bit w0={word0} w1={word1} w2={word2} w3={word3} w4={word4} weight=16

xdac d0 d1 d2 d3 d4 node amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
cnode_wire node 0 10f
xcomp node clk clkd outp outn hold vdd 0 cur_comp
xlatch outp outn clk q qb vdd 0 sa_latch

* ----------------------------------------------------------------------------
* replica of a parked branch for the park cascode's VDSsat: output device on
* B's line, cascode on B's own vcasp, drain held at the park node
* ----------------------------------------------------------------------------

erep_vcasp rep_vcasp 0 xmirror_b.vcasp 0 1
xrep_out  rep_dcv line_b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrep_cas  rep_park rep_vcasp rep_dcv vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
erep_park rep_park 0 park 0 1

.option method=gear

.control
* The digital registers would tighten the step control of every device, so
* the SPICE default is restored.
set xtrtol=7
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let macval = v(macv)
set operating = "$curplot"

* words and expected decisions by the SAR rule, kept where every plot sees them
setplot const
let mac = {$operating}.macval
let words = vector(5)
let expect = vector(5)
let result = 0
let k = 0
while k < 5
  let weight = 2^(4 - k)
  let words[k] = result + weight - 1
  let expect[k] = 0
  if mac > words[k] + 0.5
    let result = result + weight
    let expect[k] = 1
  end
  let k = k + 1
end
let wrong_count = 0
let run = 0

* Run 0 holds A selected from the start, run 1 swaps near 506 ns, run 2 steps
* every row and swaps near 306 ns, two periods before the first word, as at
* an activation-bit change. The node less the reset level is taken at each
* decision, and vcasp of A and B goes on a uniform grid for the pointwise
* difference.
save v(node) v(hold) v(q) v(vbias) v(xmirror_a.vcasp) v(xmirror_b.vcasp) v(park) v(rep_dcv)
+ @m.xrep_cas.msky130_fd_pr__pfet_01v8[vdsat]
while run < 3
  if run = 0
    alter vheld dc = $vsup
  end
  if run = 1
    alter vheld dc = 0
  end
  if run = 2
    alter vearly dc = 0
    alter @vswap[pwl] = [ 0 0 250n 0 250.2n $vsup ]
  end
  tran 2n 1045n
  let node_hold = v(node) - v(hold)
  let park_vds = v(rep_dcv) - v(park)

  let node_at = vector(5)
  let release_at = vector(5)
  let k = 0
  while k < 5
    let tdec = 599.5n + k*100n
    let trel = 550n + k*100n
    let tq = 640n + k*100n
    meas tran node_dec find node_hold at=$&tdec
    meas tran node_rel find node_hold at=$&trel
    let release_at[k] = 0
    if abs(mac - words[k] - 0.5) < 0.6
      let release_at[k] = abs(node_rel)
    end
    meas tran q_dec find v(q) at=$&tq
    let node_at[k] = node_dec
    if (q_dec gt $vsup/2) ne expect[k]
      let const.wrong_count = const.wrong_count + 1
    end
    let k = k + 1
  end
  meas tran vbias_first find v(vbias) at=599.5n
  meas tran vcasp_first find v(xmirror_a.vcasp) at=599.5n
  if run = 0
    meas tran park_v find v(park) at=1000n
    meas tran park_vds_end find park_vds at=1000n
    meas tran park_vdsat find @m.xrep_cas.msky130_fd_pr__pfet_01v8[vdsat] at=1000n
    let park_margin_mv = 1e3*(park_vds_end - abs(park_vdsat))
    set held = "$curplot"
  end
  if run = 1
    set swapped = "$curplot"
  end
  if run = 2
    set stepped = "$curplot"
  end

  let vcasp_a = v(xmirror_a.vcasp)
  let vcasp_b = v(xmirror_b.vcasp)
  linearize vcasp_a vcasp_b
  if run = 0
    set held_grid = "$curplot"
  end
  if run = 1
    set swapped_grid = "$curplot"
  end
  if run = 2
    set stepped_grid = "$curplot"
  end
  let const.run = const.run + 1
end

* One LSB at the node: the held run's trials on words mac - 1 and mac sit
* half a unit either side of balance.
let held_node = {$held}.node_at
let lsb_v = 0
let k = 0
while k < 5
  let k2 = 0
  while k2 < 5
    if (words[k] = mac - 1) and (words[k2] = mac)
      let lsb_v = abs(held_node[k] - held_node[k2])
    end
    let k2 = k2 + 1
  end
  let k = k + 1
end
if lsb_v < 1e-3
  echo "error: no trials half a unit either side of balance"
  quit 1
end

* node against the held run at each decision, in LSB
let swap_lsb = abs({$swapped}.node_at - held_node)/lsb_v
let step_lsb = abs({$stepped}.node_at - held_node)/lsb_v
let swap_lsb_0 = swap_lsb[0]
let swap_lsb_1 = swap_lsb[1]
let swap_lsb_2 = swap_lsb[2]
let swap_lsb_3 = swap_lsb[3]
let swap_lsb_4 = swap_lsb[4]
let step_lsb_0 = step_lsb[0]
let step_lsb_1 = step_lsb[1]
let step_lsb_2 = step_lsb[2]
let step_lsb_3 = step_lsb[3]
let step_lsb_4 = step_lsb[4]
let column_change_lsb = vecmax(swap_lsb)
if vecmax(step_lsb) > column_change_lsb
  let column_change_lsb = vecmax(step_lsb)
end

* vcasp against the held run from 300 ns, when the writes have settled
let held_a = {$held_grid}.vcasp_a
let held_b = {$held_grid}.vcasp_b
let swap_a = {$swapped_grid}.vcasp_a
let swap_b = {$swapped_grid}.vcasp_b
let step_a = {$stepped_grid}.vcasp_a
let vcasp_swap_mv = 1e3*vecmax(abs(swap_a[150,500] - held_a[150,500]))
let vcasp_out_mv = 1e3*vecmax(abs(swap_b[150,500] - held_b[150,500]))
let vcasp_step_mv = 1e3*vecmax(abs(step_a[150,500] - held_a[150,500]))
let vcasp_disturb_mv = vcasp_swap_mv
if vcasp_out_mv > vcasp_disturb_mv
  let vcasp_disturb_mv = vcasp_out_mv
end
if vcasp_step_mv > vcasp_disturb_mv
  let vcasp_disturb_mv = vcasp_step_mv
end

* node less the reset level at the releases into trials within half a unit
let release_swap_mv = 1e3*vecmax({$swapped}.release_at)
let release_step_mv = 1e3*vecmax({$stepped}.release_at)
* vbias and A's vcasp at the first decision against the held run
let vbias_step_mv = 1e3*abs({$stepped}.vbias_first - {$held}.vbias_first)
let vcasp_first_mv = 1e3*abs({$stepped}.vcasp_first - {$held}.vcasp_first)

let release_mv = release_swap_mv
if release_step_mv > release_mv
  let release_mv = release_step_mv
end
let park_margin_mv = {$held}.park_margin_mv
let park_v = {$held}.park_v
let wrong_decisions = wrong_count
let lsb_mv = 1e3*lsb_v
print swap_lsb_0 swap_lsb_1 swap_lsb_2 swap_lsb_3 swap_lsb_4
print step_lsb_0 step_lsb_1 step_lsb_2 step_lsb_3 step_lsb_4
print column_change_lsb lsb_mv
print vcasp_swap_mv vcasp_out_mv vcasp_step_mv vcasp_disturb_mv vbias_step_mv vcasp_first_mv
print release_mv release_swap_mv release_step_mv wrong_decisions park_margin_mv park_v
.endc
.end
