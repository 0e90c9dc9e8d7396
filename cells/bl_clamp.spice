* ============================================================================
* bl_clamp.spice   Regulated-cascode read bitline clamp
* ============================================================================

.subckt bl_clamp rbl mir amp gate vbias vref_clamp vdd vss

* cascode and auxiliary amplifier
* Sized by the regulated-cascode analysis of Fundamentals of Analog VLSI
* Design, Exercise 5, section 2: an auxiliary gain of about 80 holds rbl
* within 2 mV while the cascode's VGS moves some 130 mV from 1 to 17 units.
xcas  mir  gate rbl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58   $ weak inversion at one unit for gm, moderate at 17
xaux  amp  rbl  lim vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58   $ its VGS sets rbl, 0.42 V at ff 85 C
xload amp  vref_clamp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ copies the bench's auxiliary current, long for gain
xcc   amp  vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                 $ dominant pole, f_u under 0.45 of gm(cas)/C_bl

* Sink limit of the amplifier: four read sources on vbias. A row step dips
* vbias and kicks rbl up; without the limit the amplifier drives amp to vss
* and the load needs some 400 ns to bring it back.
xlim1 lim  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device, four give 2.7x the amplifier current
xlim2 lim  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xlim3 lim  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xlim4 lim  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device

* standing unit, two half-unit branches
xsw_a rbl  vdd  sa  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ read switch replica, always on
xsa_1 sa   vbias sa2 vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xsa_2 sa2  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit
xsw_b rbl  vdd  sb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ read switch replica, always on
xsb_1 sb   vbias sb2 vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xsb_2 sb2  vbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit

.ends bl_clamp
