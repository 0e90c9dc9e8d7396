Rocmac core shift bench: bitline held by the drawn core's own clamp
* ============================================================================
* core_shift.sp   Bitline shift of the core from MAC 0 to 16
* ============================================================================

.include benches/lib/bias.spice
.include cells/rwl_driver.spice

* supply and bias
vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port so the DC solution is unique
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0

* rows, all active for MAC 16
vact  act_all 0 {vdd}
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

* core with its clamp loop closed, mir held at the mirror's input level
xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp amp vbias vref_clamp vdd 0 rocmac_core
vmir  mir 0 {vdd-0.7}

.option reltol=1e-6 abstol=1e-15

.control
save v(rbl) v(amp)
op
let rbl_mac16_v = v(rbl)
let amp_mac16_v = v(amp)
alter vact dc=0
op
let rbl_mac0_v = v(rbl)
let amp_mac0_v = v(amp)
let bl_shift_mv = 1e3*abs(op1.rbl_mac16_v - rbl_mac0_v)
let rbl_mac16_v = op1.rbl_mac16_v
let amp_mac16_v = op1.amp_mac16_v
print rbl_mac0_v rbl_mac16_v amp_mac0_v amp_mac16_v bl_shift_mv
.endc
.end
