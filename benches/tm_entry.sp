Rocmac test-mode entry bench: test-pin current after tm rises
* ============================================================================
* tm_entry.sp   Test-pin settling after test mode is entered
* ============================================================================

.param mac = 16
.param vtester = 1.0

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* rows 0 to mac-1 active, set from the node macv before the transient
.param onehot = 0
.include benches/lib/sweep_rows.spice
vmac macv 0 {mac}
rmac macv 0 1meg

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir_core amp amp vbias vref_clamp vdd 0 rocmac_core
vmir mir mir_core 0

* mirror with its conversion output at the node's reset level
xmirror mir node park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vnode   node 0 0.8

* tm rises at 200 ns through 500 ohm with a 200 ps edge
vtm tm_s 0 pwl(0 0 200n 0 200.2n {vdd})
rtm tm_s tm 500

* tester: 1 kohm and 100 pF to the pin
rtester test_out pin 1k
ctester test_out 0 100p
vpin    pin 0 {vtester}

.option method=gear

.control
op
let macval = v(macv)
set macval = "$&macval"
alter vsel dc = $macval
save i(vpin) i(vmir) v(vdd)
tran 10n 5.2u
set tran_plot = $curplot
meas tran itest_5us find i(vpin) at=5.19u
let vsupply = v(vdd)[0]
set vsup = "$&vsupply"

* settled test current, and the full scale from the column current
alter @vtm[pwl] = [ 0 $vsup 1n $vsup ]
op
let isettled = i(vpin)
set isettled = "$&isettled"
alter vsel dc = 0
op
let icol0 = i(vmir)
set icol0 = "$&icol0"
alter vsel dc = 16
op
let fs = i(vmir) - $icol0
set fs = "$&fs"

* error at 5 us, and the time after tm rises to stay within 0.5 %FS
setplot $tran_plot
let error_pct_fs = 100*abs(itest_5us - $isettled)/$fs
let band = 100*abs(i(vpin) - $isettled)/$fs
meas tran tband when band=0.5 cross=last
let settle_us = 1e6*(tband - 200n)
print error_pct_fs settle_us
.endc
.end
