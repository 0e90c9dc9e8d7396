Rocmac first-transition bench: t(0) from the latch's own decisions
* ============================================================================
* first.sp   First-transition error at MAC 0 and 1
* ============================================================================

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

* mirror, DAC and comparator joined as in the column; 0 V sources read
* the two output currents
xmirror mir conv park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vtm   tm 0 0
rtester test_out pin 1k
vpin pin 0 0.5
vconv conv node 0
xdac d0 d1 d2 d3 d4 dout amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
vdout node dout 0
cnode_wire node 0 10f
xcomp node clk clkd outp outn hold vdd 0 cur_comp
xlatch outp outn clk q qb vdd 0 sa_latch

* Bench current at the node: the bisection sets it between strobes
iinj 0 node 0

* clock, and DAC words 3 and 1 before the first word-0 trial and word 1 before
* every later one, changed 6 ns after each fall
vclk clk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_s clk 500
vd0 d0_s 0 pwl(0 0 1n 0 1.2n {vdd} 206n {vdd} 206.2n 0
+ 306n 0 306.2n {vdd} 406n {vdd} 406.2n 0
+ 506n 0 506.2n {vdd} 606n {vdd} 606.2n 0
+ 706n 0 706.2n {vdd} 806n {vdd} 806.2n 0
+ 906n 0 906.2n {vdd} 1006n {vdd} 1006.2n 0
+ 1106n 0 1106.2n {vdd} 1206n {vdd} 1206.2n 0
+ 1306n 0 1306.2n {vdd} 1406n {vdd} 1406.2n 0
+ 1506n 0 1506.2n {vdd} 1606n {vdd} 1606.2n 0)
rd0 d0_s d0 500
vd1 d1_s 0 pwl(0 0 1n 0 1.2n {vdd} 106n {vdd} 106.2n 0)
rd1 d1_s d1 500
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0

.control
* unit through the mirror, MAC 0 to 1, node held by the reset
op
let iconv0 = i(vconv)
let idac0 = i(vdout)
let vsupply = v(vdd)
set vsup = "$&vsupply"
alter vact0 dc = $vsup
op
let iunit = i(vconv) - op1.iconv0
let idac_word0 = op1.idac0
let iconv_mac0 = op1.iconv0
alter vact0 dc = 0

* Bisection of the bench current, one step a word-0 strobe after a word-1
* trial. The flip current over the first unit is t(0), offsets and mismatch
* included.
set lo = 0
set hi = 1.2e-6
set mid = 0.6e-6
alter iinj dc = $mid
save v(q) v(vdd)
stop when time = 308n
stop when time = 508n
stop when time = 708n
stop when time = 908n
stop when time = 1108n
stop when time = 1308n
stop when time = 1508n
stop when time = 1708n
tran 2n 1.72u
repeat 8
  let last = length(v(q)) - 1
  let qnow = v(q)[last]
  let half = v(vdd)[last]/2
  if qnow > half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let midv = ($lo + $hi)/2
  set mid = "$&midv"
  alter iinj dc = $mid
  resume
end
let iflip = ($lo + $hi)/2
let t0 = iflip/op2.iunit
let offset = (iflip - (op2.idac_word0 - op2.iconv_mac0))/op2.iunit
set t0 = "$&t0"
set offset = "$&offset"

* Residue of a falling step: MAC 16 until 50 ns, then MAC 0. The word-0
* trial of a conversion started two periods later integrates 700 to 750 ns
* after the step, so the current is read in the reset just before it. The
* current through the 0 V source rings from point to point under the
* trapezoidal rule, so it is averaged over the reset.
delete all
alter @vact0[pwl] = [ 0 $vsup 50n $vsup 50.2n 0 ]
alter @vrest[pwl] = [ 0 $vsup 50n $vsup 50.2n 0 ]
alter @vd0[pwl] = [ 0 0 1n 0 1.2n $vsup 206n $vsup 206.2n 0 ]
alter iinj dc = 0
save i(vconv)
tran 1n 760n
meas tran iconv_fall avg i(vconv) from=725n to=748n

let t0_lsb = $t0
let offset_lsb = $offset
let iunit_ua = 1e6*op2.iunit
let residue_lsb = (iconv_fall - op2.iconv_mac0)/op2.iunit
let error_lsb = abs(t0_lsb - 0.5)
if abs(t0_lsb - residue_lsb - 0.5) > error_lsb
  let error_lsb = abs(t0_lsb - residue_lsb - 0.5)
end
print error_lsb t0_lsb residue_lsb offset_lsb iunit_ua
.endc
.end
