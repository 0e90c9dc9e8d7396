Rocmac INL bench: static currents at the comparator node
* ============================================================================
* inl.sp   Transition levels, bitline shift and comparator offset
* ============================================================================

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* sel = k: MAC min(k, 16), DAC word k
.param onehot = 0
.include benches/lib/sweep_rows.spice
.include benches/lib/sweep_word.spice

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp amp vbias vref_clamp vdd 0 rocmac_core

* mirror and DAC, each output held at the node's reset level
xmirror mir conv park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vtm   tm 0 0
rtester test_out pin 1k
vpin pin 0 0.5
vconv conv 0 {vnode}
xdac d0 d1 d2 d3 d4 dout amp_dac amp_dac vbias vref_clamp vdd 0 ref_dac
vdout dout 0 {vnode}
.param vnode = 0.8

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
destroy
.endc

.include benches/lib/comp_offset.spice
.end
