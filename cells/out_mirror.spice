* ============================================================================
* out_mirror.spice   Level-shifted cascoded PMOS output mirror
* ============================================================================

.subckt out_mirror mir conv test_out tm fol line vbias vdd vss

* input side
xin   din      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=34 l=1.75 ad=9.86 as=9.86 pd=68.58 ps=68.58      $ 60 um2 for 2 % gain sigma, moderate inversion at one unit
xcin  mir      vcasp din   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ wide, small VSDsat at 17 units
xcc   mir      vss             sky130_fd_pr__cap_mim_m3_1 w=33 l=33                                       $ dominant pole, 66 degrees at MAC 16

* level-shifting follower, eight replica units
xfol  vdd      mir   fol   vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ weak inversion for gm, lvt for a low VGS above the line
xfsw0 fol      vdd   fs0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr0 fs0      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw1 fol      vdd   fs1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr1 fs1      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw2 fol      vdd   fs2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr2 fs2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw3 fol      vdd   fs3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr3 fs3      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw4 fol      vdd   fs4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr4 fs4      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw5 fol      vdd   fs5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr5 fs5      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw6 fol      vdd   fs6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr6 fs6      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw7 fol      vdd   fs7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr7 fs7      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device

* conversion output
xcv   dcv      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=34 l=1.75 ad=9.86 as=9.86 pd=68.58 ps=68.58      $ copy of the input device
xccv  conv     vcasp dcv   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ copy of the input cascode

* test output
xts   dts      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=34 l=1.75 ad=9.86 as=9.86 pd=68.58 ps=68.58      $ copy of the input device
xcts  test_out gtest dts   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ copy of the input cascode

* standing-current sink on test_out
xsk   test_out gsink tsk   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ copy of the clamp cascode
xksa  tsk      vdd   ka    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xka1  ka       vbias ka2   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xka2  ka2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit
xksb  tsk      vdd   kb    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xkb1  kb       vbias kb2   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xkb2  kb2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit

* test enable: both test cascodes are switched off while tm is low
xtmp  tmb      tm    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xtmn  tmb      tm    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xten  gtest    tm    vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the low vcasp
xtoff gtest    tm    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xsen  gsink    tmb   vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the high vcasn
xsoff gsink    tmb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static

* cascode bias, one replica unit each
xbp   vcasp    vcasp vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ its VSG at one unit exceeds the cascode's VSG plus VSDsat at 17
xbsw  vcasp    vdd   bu    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xbsr  bu       vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xbpn  vcasn    vcasp vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ copy of the bias diode, one unit
xbn1  vcasn    vcasn bn    vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ copy of the sink cascode
xbn2  bn       bn    vss   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ copy of the clamp's auxiliary device, puts tsk near rbl

.ends out_mirror
