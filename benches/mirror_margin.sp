Rocmac mirror margin bench: VSD less VSDsat of the mirror and its cascodes
* ============================================================================
* mirror_margin.sp   Mirror devices' saturation margin at MAC 0 and 16
* ============================================================================

* Devices of the drawn mirror are renumbered, so their VSDsat comes from
* schematic replicas whose terminals are held at the labelled nodes din,
* dcv and vcasp. Each replica then carries its device's own current.

.include benches/lib/bias.spice
.include cells/rocmac_core.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* every weight 1, held by an open write port so the DC solution is unique
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0

* all rows driven together, MAC 0 or 16
vact  act_all 0 0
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

xcore wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir_core amp amp vbias vref_clamp vdd 0 rocmac_core

* mirror on its own supply, selected, test mode off, conversion output at
* the node's reset level
vmir    mir mir_core 0
vmirror vdd_mirror vdd 0
xmirror mir conv park test_out tm vdd_mirror line line vbias vdd_mirror 0 out_mirror
xpark   park vdd 0 park_sink
vconv   conv 0 0.8
vtm     tm 0 0
rtester test_out pin 1k
vpin    pin 0 0.5

* Replicas of the input and conversion devices and of their cascodes, each
* a copy of the drawn fingers with every terminal held at its node's level
erep_din  rep_din  0 xmirror.din   0 1
erep_dcv  rep_dcv  0 xmirror.dcv   0 1
erep_gate rep_gate 0 xmirror.vcasp 0 1
erep_mir  rep_mir  0 mir           0 1
erep_conv rep_conv 0 conv          0 1
xrep_in   rep_din  line     vdd     vdd sky130_fd_pr__pfet_01v8 w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrep_cv   rep_dcv  line     vdd     vdd sky130_fd_pr__pfet_01v8 w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrep_cin  rep_mir  rep_gate rep_din vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xrep_ccv  rep_conv rep_gate rep_dcv vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58

* One follower unit at the fol level. The mirror's supply current less the
* input, conversion and follower currents is the cascode bias's own.
erep_fol  rep_fol_src 0 line 0 1
vrep_unit rep_fol_src rep_fol 0
xrep_unit rep_fol vbias vdd 0 rocmac_bias_replica

.control
op
let vsupply = v(vdd)
set vsup = "$&vsupply"

* MAC 0. At one unit the input cascode sits in triode at tt, ff and fs by
* design (Design failures, entry 34), so cin_mac0 reads negative there and
* is printed but left out of margin_mv.
alter vact dc = 0
op
let in_mac0  = 1e3*(v(vdd) - v(xmirror.din) - abs(@m.xrep_in.msky130_fd_pr__pfet_01v8[vdsat]))
let cv_mac0  = 1e3*(v(vdd) - v(xmirror.dcv) - abs(@m.xrep_cv.msky130_fd_pr__pfet_01v8[vdsat]))
let cin_mac0 = 1e3*(v(xmirror.din) - v(mir) - abs(@m.xrep_cin.msky130_fd_pr__pfet_01v8[vdsat]))
let ccv_mac0 = 1e3*(v(xmirror.dcv) - v(conv) - abs(@m.xrep_ccv.msky130_fd_pr__pfet_01v8[vdsat]))
set in_mac0  = "$&in_mac0"
set cv_mac0  = "$&cv_mac0"
set cin_mac0 = "$&cin_mac0"
set ccv_mac0 = "$&ccv_mac0"

* MAC 16, and the bias's supply current
alter vact dc = $vsup
op
let in_mac16  = 1e3*(v(vdd) - v(xmirror.din) - abs(@m.xrep_in.msky130_fd_pr__pfet_01v8[vdsat]))
let cv_mac16  = 1e3*(v(vdd) - v(xmirror.dcv) - abs(@m.xrep_cv.msky130_fd_pr__pfet_01v8[vdsat]))
let cin_mac16 = 1e3*(v(xmirror.din) - v(mir) - abs(@m.xrep_cin.msky130_fd_pr__pfet_01v8[vdsat]))
let ccv_mac16 = 1e3*(v(xmirror.dcv) - v(conv) - abs(@m.xrep_ccv.msky130_fd_pr__pfet_01v8[vdsat]))
let ibias = -i(vmirror) - i(vmir) - i(vconv) - 24*i(vrep_unit)
let vcasp_bias_uw = 1e6*v(vdd)*ibias
let vcasp_v = v(xmirror.vcasp)

let in_mac0  = $in_mac0
let cv_mac0  = $cv_mac0
let cin_mac0 = $cin_mac0
let ccv_mac0 = $ccv_mac0
let least_mac0  = (in_mac0 + cv_mac0 - abs(in_mac0 - cv_mac0))/2
let least_mac0  = (least_mac0 + ccv_mac0 - abs(least_mac0 - ccv_mac0))/2
let least_mac16 = (in_mac16 + cv_mac16 - abs(in_mac16 - cv_mac16))/2
let least_mac16 = (least_mac16 + cin_mac16 - abs(least_mac16 - cin_mac16))/2
let least_mac16 = (least_mac16 + ccv_mac16 - abs(least_mac16 - ccv_mac16))/2
let margin_mv   = (least_mac0 + least_mac16 - abs(least_mac0 - least_mac16))/2
print in_mac0 cv_mac0 cin_mac0 ccv_mac0 in_mac16 cv_mac16 cin_mac16 ccv_mac16
print margin_mv vcasp_bias_uw vcasp_v
.endc
.end
