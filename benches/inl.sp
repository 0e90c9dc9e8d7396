Rocmac INL bench: static currents at the comparator node
* ============================================================================
* inl.sp   Transition levels, bitline shift and comparator offset
* ============================================================================

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port so the DC solution is unique
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0

* sel = k: MAC min(k, 16), DAC word k
vsel sel 0 0
bact15 act15 0 v = {vdd} * (v(sel) > 15.5)
bact14 act14 0 v = {vdd} * (v(sel) > 14.5)
bact13 act13 0 v = {vdd} * (v(sel) > 13.5)
bact12 act12 0 v = {vdd} * (v(sel) > 12.5)
bact11 act11 0 v = {vdd} * (v(sel) > 11.5)
bact10 act10 0 v = {vdd} * (v(sel) > 10.5)
bact9  act9  0 v = {vdd} * (v(sel) > 9.5)
bact8  act8  0 v = {vdd} * (v(sel) > 8.5)
bact7  act7  0 v = {vdd} * (v(sel) > 7.5)
bact6  act6  0 v = {vdd} * (v(sel) > 6.5)
bact5  act5  0 v = {vdd} * (v(sel) > 5.5)
bact4  act4  0 v = {vdd} * (v(sel) > 4.5)
bact3  act3  0 v = {vdd} * (v(sel) > 3.5)
bact2  act2  0 v = {vdd} * (v(sel) > 2.5)
bact1  act1  0 v = {vdd} * (v(sel) > 1.5)
bact0  act0  0 v = {vdd} * (v(sel) > 0.5)
bd0 d0 0 v = {vdd} * ((floor(v(sel)/1 + 0.01) - 2*floor(v(sel)/2 + 0.01)) > 0.5)
bd1 d1 0 v = {vdd} * ((floor(v(sel)/2 + 0.01) - 2*floor(v(sel)/4 + 0.01)) > 0.5)
bd2 d2 0 v = {vdd} * ((floor(v(sel)/4 + 0.01) - 2*floor(v(sel)/8 + 0.01)) > 0.5)
bd3 d3 0 v = {vdd} * ((floor(v(sel)/8 + 0.01) - 2*floor(v(sel)/16 + 0.01)) > 0.5)
bd4 d4 0 v = {vdd} * ((floor(v(sel)/16 + 0.01) - 2*floor(v(sel)/32 + 0.01)) > 0.5)

xdrv15 act15 rwl15 vbias vdd 0 rwl_driver
xdrv14 act14 rwl14 vbias vdd 0 rwl_driver
xdrv13 act13 rwl13 vbias vdd 0 rwl_driver
xdrv12 act12 rwl12 vbias vdd 0 rwl_driver
xdrv11 act11 rwl11 vbias vdd 0 rwl_driver
xdrv10 act10 rwl10 vbias vdd 0 rwl_driver
xdrv9  act9  rwl9  vbias vdd 0 rwl_driver
xdrv8  act8  rwl8  vbias vdd 0 rwl_driver
xdrv7  act7  rwl7  vbias vdd 0 rwl_driver
xdrv6  act6  rwl6  vbias vdd 0 rwl_driver
xdrv5  act5  rwl5  vbias vdd 0 rwl_driver
xdrv4  act4  rwl4  vbias vdd 0 rwl_driver
xdrv3  act3  rwl3  vbias vdd 0 rwl_driver
xdrv2  act2  rwl2  vbias vdd 0 rwl_driver
xdrv1  act1  rwl1  vbias vdd 0 rwl_driver
xdrv0  act0  rwl0  vbias vdd 0 rwl_driver

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp amp vbias vref_clamp vdd 0 rocmac_core

* mirror and DAC, each output held at the node's reset level
xmirror mir conv test_out tm line line vbias vdd 0 out_mirror
vtm   tm 0 0
rtester test_out pin 1k
vpin pin 0 0.5
vconv conv 0 {vnode}
xdac d0 d1 d2 d3 d4 dout amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
vdout dout 0 {vnode}
.param vnode = 0.8

* Comparator offset: a copy of the comparator and latch whose node is fed
* by a bench current and loaded by the two output drains (estimated 40 fF).
* The flip current is found by bisection over single strobes.
xcomp onode oclk oclkd outp outn vdd 0 cur_comp
xlatch outp outn oclk q qb vdd 0 sa_latch
cdrains onode 0 40f
iinj 0 onode 0
vclk oclk_s 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk oclk_s oclk 500

.control
save i(vconv) i(vdout) v(rbl) v(mir) v(xdac.sum)
dc vsel 0 23 1
let icol = i(vconv)
let idac = -i(vdout)
let vrbl = v(rbl)
let vdrain = v(xdac.sum)
let mir_rbl_mv = 1e3*(v(mir)[16] - v(rbl)[16])
print mir_rbl_mv
set wr_singlescale
set wr_vecnames
wrdata inl.dat icol idac vrbl vdrain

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
wrdata offset.dat ioffset
.endc
.end
