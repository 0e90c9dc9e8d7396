Rocmac headroom bench: clamp cascode margin at MAC 16 on the schematic
* ============================================================================
* headroom.sp   Clamp cascode headroom at MAC 16
* ============================================================================

* The cascode's VDSsat is read from the device, so this bench builds the
* bitline from the leaf cells and the clamp's own schematic, never from the
* drawn core, whose devices are renumbered.

.include benches/lib/bias.spice

vdd   vdd 0 {vdd}
xbias vbias vref_clamp vdd 0 rocmac_bias

* sixteen weight-1 cells on one active row line, write port held open
vwwl  wwl  0 {vdd}
vwbl  wbl  0 {vdd}
vwblb wblb 0 0
vact  act  0 {vdd}
xdrv  act rwl vbias vdd 0 rwl_driver
xcell0  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell1  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell2  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell3  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell4  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell5  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell6  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell7  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell8  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell9  wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell10 wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell11 wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell12 wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell13 wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell14 wwl wbl wblb rwl rbl vdd 0 cim_cell
xcell15 wwl wbl wblb rwl rbl vdd 0 cim_cell

* clamp, loop closed, into the real mirror with its outputs at their levels
xclamp  rbl mir amp amp vbias vref_clamp vdd 0 bl_clamp
xmirror mir conv park test_out tm vdd line line vbias vdd 0 out_mirror
xpark   park vdd 0 park_sink
vconv   conv 0 0.8
vtm     tm 0 0
rtester test_out pin 1k
vpin    pin 0 0.5

.control
op
let mir_rbl_mv = 1e3*(v(mir) - v(rbl))
let vdsat_mv = 1e3*@m.xclamp.xcas.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cascode_margin_mv = mir_rbl_mv - vdsat_mv
print mir_rbl_mv vdsat_mv cascode_margin_mv
.endc
.end
