Rocmac mirror test-pin bench: drawn mirror alone against a bench input current
* ============================================================================
* mirror_testpin.sp   Test output of the mirror alone, tester swept
* ============================================================================

.include benches/lib/bias.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* unit current of this corner: one read port at a typical rbl level
xunit unit_drain vbias vdd 0 rocmac_bias_replica
vunit unit_drain 0 0.47

* input current of 1 + MAC units, the standing unit and the column's
vmac mac_value 0 0
vmir mir mir_load 0
bmir mir_load 0 i = -(1 + v(mac_value))*i(vunit)

* mirror in test mode and selected, conversion output at the node's reset level
xmirror mir node park test_out vdd vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vnode   node 0 0.8

.include benches/lib/testpin_sweep.spice
.end
