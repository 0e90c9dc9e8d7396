Rocmac steering bench: a parked mirror selected at the start of a reset
* ============================================================================
* steer.sp   Column select from park to conv, release and decisions
* ============================================================================

* The mirror is parked until its select rises 6 ns after the falling edge at
* 300 ns, as the rising clkd that ends a column's conversion would change it. The
* trials at 400 and 500 ns then sit half a unit below and above MAC. Two
* more parked columns of MAC units each are stood in for by a bench current
* into park, so the park sink carries 3 (MAC + 1) units.
.param mac = 16
.param word_a = {mac}
.param word_b = {mac - 1}

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* rows 0 to mac-1 active
.param onehot = 0
.include benches/lib/sweep_rows.spice
vmac macv 0 {mac}
rmac macv 0 1meg

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp amp vbias vref_clamp vdd 0 rocmac_core

* mirror steered by sel, conversion current read by a 0 V source
xmirror mir conv park test_out tm select line line vbias vdd 0 out_mirror
vselect select_s 0 pwl(0 0 306n 0 306.2n {vdd})
rselect select_s select 500
vtm   tm 0 0
rtester test_out pin 1k
vpin  pin 0 0.5
vconv conv node 0

* park sink with two more parked columns
xpark park vdd 0 park_sink
iothers vdd park {2*(mac + 1)*1u}

* The column converted before holds the node near balance until the swap,
* as in the array. With the node left to the DAC alone it rails, and vbias
* and the column current take longer than the reset to recover.
iprevious vdd node pwl(0 {(mac + 1)*1u} 306n {(mac + 1)*1u} 306.2n 0)

* DAC at word_a, then word_b from 406 ns, and the comparator
.param a0 = {word_a - 2*floor(word_a/2)}
.param a1 = {floor(word_a/2) - 2*floor(word_a/4)}
.param a2 = {floor(word_a/4) - 2*floor(word_a/8)}
.param a3 = {floor(word_a/8) - 2*floor(word_a/16)}
.param a4 = {floor(word_a/16)}
.param b0 = {word_b - 2*floor(word_b/2)}
.param b1 = {floor(word_b/2) - 2*floor(word_b/4)}
.param b2 = {floor(word_b/4) - 2*floor(word_b/8)}
.param b3 = {floor(word_b/8) - 2*floor(word_b/16)}
.param b4 = {floor(word_b/16)}
vd0 d0_s 0 pwl(0 {a0*vdd} 406n {a0*vdd} 406.2n {b0*vdd})
vd1 d1_s 0 pwl(0 {a1*vdd} 406n {a1*vdd} 406.2n {b1*vdd})
vd2 d2_s 0 pwl(0 {a2*vdd} 406n {a2*vdd} 406.2n {b2*vdd})
vd3 d3_s 0 pwl(0 {a3*vdd} 406n {a3*vdd} 406.2n {b3*vdd})
vd4 d4_s 0 pwl(0 {a4*vdd} 406n {a4*vdd} 406.2n {b4*vdd})
rd0 d0_s d0 500
rd1 d1_s d1 500
rd2 d2_s d2 500
rd3 d3_s d3 500
rd4 d4_s d4 500
xdac d0 d1 d2 d3 d4 node amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
cnode_wire node 0 10f
xcomp node clk clkd outp outn hold vdd 0 cur_comp
xlatch outp outn clk q qb vdd 0 sa_latch
vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_s clk 500

* Replica of the parked branch, for the park cascode's VDS and VDSsat: the
* output device on the mirror's own line, a copy of the cascode bias, and
* the cascode's drain held at the park node.
xrep_bias rep_vcasp rep_vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_unit rep_vcasp vbias vdd 0 rocmac_bias_replica
xrep_out  rep_dcv line vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58
xrep_cas  rep_park rep_vcasp rep_dcv vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
erep_park rep_park 0 park 0 1

.option method=gear

.control
* parked: park level and the park cascode's margin at 3 (MAC + 1) units
op
let vsupply = v(vdd)
set vsup = "$&vsupply"
let macval = v(macv)
set macval = "$&macval"
alter vsel dc = $macval
op
let park_v = v(park)
let park_margin_mv = 1e3*(v(rep_dcv) - v(rep_park) - abs(@m.xrep_cas.msky130_fd_pr__pfet_01v8[vdsat]))
set park_margin = "$&park_margin_mv"
set park_v = "$&park_v"

* selected: the settled conversion current and the unit
alter @vselect[pwl] = [ 0 $vsup 1n $vsup ]
op
let iconv_settled = i(vconv)
set iconv_settled = "$&iconv_settled"
alter vsel dc = 0
op
let iconv0 = i(vconv)
set iconv0 = "$&iconv0"
alter vsel dc = 1
op
let iunit = i(vconv) - $iconv0
set iunit = "$&iunit"

* the steer and the two trials after it
alter vsel dc = $macval
alter @vselect[pwl] = [ 0 0 306n 0 306.2n $vsup ]
save v(node) v(hold) v(q) i(vconv)
tran 1n 560n
meas tran node_a find v(node) at=350n
meas tran hold_a find v(hold) at=350n
meas tran node_b find v(node) at=450n
meas tran hold_b find v(hold) at=450n
meas tran q_a find v(q) at=440n
meas tran q_b find v(q) at=540n
meas tran iconv_trial avg i(vconv) from=355n to=395n

let release_mv = 1e3*abs(node_a - hold_a)
let release_b_mv = 1e3*abs(node_b - hold_b)
let half = $vsup/2
let wrong_decisions = (q_a gt half) + (q_b lt half)
let conv_error_lsb = abs(iconv_trial - $iconv_settled)/$iunit
let park_margin_mv = $park_margin
let park_v = $park_v
print release_mv release_b_mv wrong_decisions conv_error_lsb park_margin_mv park_v
.endc
.end
