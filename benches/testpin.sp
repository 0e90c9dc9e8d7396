Rocmac test-pin bench: test output against column current
* ============================================================================
* testpin.sp   Test output against column current, tester swept
* ============================================================================

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port so the DC solution is unique
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0

* rows 0 to MAC-1 active
vmac mac_value 0 0
bact15 act15 0 v = {vdd} * (v(mac_value) > 15.5)
bact14 act14 0 v = {vdd} * (v(mac_value) > 14.5)
bact13 act13 0 v = {vdd} * (v(mac_value) > 13.5)
bact12 act12 0 v = {vdd} * (v(mac_value) > 12.5)
bact11 act11 0 v = {vdd} * (v(mac_value) > 11.5)
bact10 act10 0 v = {vdd} * (v(mac_value) > 10.5)
bact9  act9  0 v = {vdd} * (v(mac_value) > 9.5)
bact8  act8  0 v = {vdd} * (v(mac_value) > 8.5)
bact7  act7  0 v = {vdd} * (v(mac_value) > 7.5)
bact6  act6  0 v = {vdd} * (v(mac_value) > 6.5)
bact5  act5  0 v = {vdd} * (v(mac_value) > 5.5)
bact4  act4  0 v = {vdd} * (v(mac_value) > 4.5)
bact3  act3  0 v = {vdd} * (v(mac_value) > 3.5)
bact2  act2  0 v = {vdd} * (v(mac_value) > 2.5)
bact1  act1  0 v = {vdd} * (v(mac_value) > 1.5)
bact0  act0  0 v = {vdd} * (v(mac_value) > 0.5)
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
+ wbl wblb rbl mir_core amp amp vbias vref_clamp vdd 0 rocmac_core

* column current, mirror to clamp
vmir mir mir_core 0

* mirror in test mode, conversion output at the node's reset level
xmirror mir node park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vtm   tm 0 {vdd}
vnode node 0 0.8

.include benches/lib/testpin_sweep.spice
.end
