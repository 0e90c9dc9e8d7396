Rocmac unit bench: one weight cell on the clamped bitline
* ============================================================================
* unit.sp   Unit current of one weight cell, and its drain sensitivity
* ============================================================================

.include benches/lib/bias.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* cell under test, weight 1 held by an open write port, so that the
* operating point cannot settle on the latch's metastable state
xcell wwl wbl wblb rwl cell_rbl vdd 0 cim_cell
vwwl  wwl  0 {vdd}
vwbl  wbl  0 {vdd}
vwblb wblb 0 0

* row active
xdrv  act rwl vbias vdd 0 rwl_driver
vact  act 0 {vdd}

* Series source: ammeter at 0 V, then lifts the cell's drain 50 mV above rbl
vprobe cell_rbl rbl 0

* bitline held by the real clamp, mir at the mirror's level
xclamp rbl mir amp amp vbias vref_clamp vdd 0 bl_clamp
vmir   mir 0 {vdd-0.7}

.option reltol=1e-6 abstol=1e-15

.control
op
let iunit_ua = -1e6*i(vprobe)
let rbl_v = v(rbl)
alter vprobe dc=0.05
op
let iunit_hi_ua = -1e6*i(vprobe)
let unit_drain_pct = abs(100*(iunit_hi_ua - op1.iunit_ua)/op1.iunit_ua)
let iunit_ua = op1.iunit_ua
let rbl_v = op1.rbl_v
print iunit_ua iunit_hi_ua unit_drain_pct rbl_v
.endc
.end
