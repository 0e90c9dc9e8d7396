Rocmac unit bench: one weight cell on the clamped bitline
* ============================================================================
* unit.sp   Unit current of one weight cell, and its drain sensitivity
* ============================================================================

.include benches/lib/bias.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* cell under test, weight 1 written through its write port
xcell wwl wbl wblb rwl cell_rbl vdd 0 cim_cell
vwwl  wwl_src 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
rwwl  wwl_src wwl 1k
vwbl  wbl_src  0 {vdd}
rwbl  wbl_src  wbl 1k
vwblb wblb_src 0 0
rwblb wblb_src wblb 1k

* row active from the start
xdrv  act rwl vbias vdd 0 rwl_driver
vact  act 0 {vdd}

* Series source: ammeter at 0 V, then lifts the cell's drain 50 mV above rbl
vprobe cell_rbl rbl pwl(0 0 1.5u 0 1.6u 0.05)

* bitline held by the real clamp, mir at the mirror's level
xclamp rbl mir amp amp vbias vref_clamp vdd 0 bl_clamp
vmir   mir 0 {vdd-0.7}

.option reltol=1e-6 abstol=1e-15

.control
save i(vprobe) v(rbl)
tran 5n 2.5u
meas tran iunit find i(vprobe) at=1.45u
meas tran iunit_hi find i(vprobe) at=2.45u
meas tran rbl_v find v(rbl) at=1.45u
let iunit_ua = -1e6*iunit
let unit_drain_pct = abs(100*(iunit_hi - iunit)/iunit)
print iunit_ua unit_drain_pct rbl_v
.endc
.end
