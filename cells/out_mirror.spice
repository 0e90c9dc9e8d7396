* ============================================================================
* out_mirror.spice   Level-shifted cascoded PMOS output mirror
* ============================================================================

.subckt out_mirror mir conv park test_out tm sel fol line vbias vdd vss

* input side
* L sets the matching and W/L the headroom. The kit gives pfet_01v8 a
* threshold mismatch of 5.86 mV um, so two 36/6 devices differ by 0.56 mV
* sigma. That gives a gain sigma of 0.37 % at 17 units (gm/Id 6.5) and 0.9 %
* at one unit (gm/Id 16). At sf, 1.62 V, -20 C they need VSG 1.42 V at 17
* units, which still leaves mir 0.25 V above rbl plus the clamp cascode's
* VDSsat. Source degeneration with the same headroom would leave about 0.6 %,
* mostly from the poly resistors' own mismatch.
xin    din      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58       $ L sets the gain sigma, W/L the headroom
xcin   mir      vcasp din   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ wide, small VSDsat at 17 units
xcc    mir      vss             sky130_fd_pr__cap_mim_m3_1 w=36 l=36                                       $ dominant pole, 62 deg at MAC 16, a larger one slows MAC 0

* level-shifting follower, 24 replica units
* The three mirror gates put 3.9 pF on the line. Twenty-four units keep the
* follower's pole there at about three times the loop's crossover at MAC 16.
xfol   vdd      mir   fol   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ narrow for VGS, so mir clears rbl at sf
xfsw0  fol      vdd   fs0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr0  fs0      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw1  fol      vdd   fs1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr1  fs1      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw2  fol      vdd   fs2   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr2  fs2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw3  fol      vdd   fs3   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr3  fs3      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw4  fol      vdd   fs4   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr4  fs4      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw5  fol      vdd   fs5   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr5  fs5      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw6  fol      vdd   fs6   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr6  fs6      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw7  fol      vdd   fs7   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr7  fs7      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw8  fol      vdd   fs8   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr8  fs8      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw9  fol      vdd   fs9   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr9  fs9      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw10 fol      vdd   fs10  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr10 fs10     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw11 fol      vdd   fs11  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr11 fs11     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw12 fol      vdd   fs12  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr12 fs12     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw13 fol      vdd   fs13  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr13 fs13     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw14 fol      vdd   fs14  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr14 fs14     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw15 fol      vdd   fs15  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr15 fs15     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw16 fol      vdd   fs16  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr16 fs16     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw17 fol      vdd   fs17  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr17 fs17     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw18 fol      vdd   fs18  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr18 fs18     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw19 fol      vdd   fs19  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr19 fs19     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw20 fol      vdd   fs20  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr20 fs20     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw21 fol      vdd   fs21  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr21 fs21     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw22 fol      vdd   fs22  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr22 fs22     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xfsw23 fol      vdd   fs23  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xfsr23 fs23     vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device

* conversion output, steered between conv and park
xcv    dcv      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58       $ copy of the input device
xccv   conv     gconv dcv   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ copy of the input cascode
xcpk   park     gpark dcv   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ copy of the input cascode

* test output
xts    dts      line  vdd   vdd sky130_fd_pr__pfet_01v8 w=36 l=6 ad=10.44 as=10.44 pd=72.58 ps=72.58       $ copy of the input device
xcts   test_out gtest dts   vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58         $ copy of the input cascode

* standing-current sink on test_out
xsk    test_out gsink tsk   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ copy of the clamp cascode
xksa   tsk      vdd   ka    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xka1   ka       vbias ka2   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xka2   ka2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit
xksb   tsk      vdd   kb    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read switch replica
xkb1   kb       vbias kb2   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device
xkb2   kb2      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58          $ unit device in series, half a unit

* test enable: both test cascodes are switched off while tm is low
xtmp   tmb      tm    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xtmn   tmb      tm    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives two gates
xten   gtest    tm    vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the low vcasp
xtoff  gtest    tm    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static
xsen   gsink    tmb   vcasn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes vcasn at high vdd
xsenn  gsink    tm    vcasn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, passes vcasn at 1.62 V and -20 C
xsoff  gsink    tmb   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static

* Column select. Each cascode gate is passed vcasp by an nfet, fast, and
* pulled to vdd by a long pfet, slow, so the cascode being selected turns on
* before the other one turns off and dcv never floats.
xslp   selb     sel   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ balanced edges
xsln   selb     sel   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xscn   gconv    sel   vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the low vcasp
xscp   gconv    sel   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ long, turns off after the other turns on
xspn   gpark    selb  vcasp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, passes the low vcasp
xspp   gpark    selb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ long, turns off after the other turns on

* cascode bias reference, two replica units
* The 1/8 diode sets vcasp's level but drives no cascode gate, so a swap's
* gate charge never reaches it. Its 0.4 V overdrive makes it move about six
* times as far as vbias, so the capacitor holds it through a row step's
* vbias dip (60 to 85 mV for about 100 ns). It recovers at about 0.7 us.
* At MAC 16 a static vcasp shift moves the conversion current only about
* 0.0001 LSB a millivolt, but at one unit the input cascode is in triode
* and the step run's later trials move about 0.01 LSB more.
xbp    vcasp_ref  vcasp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ VSG 1.52 V at sf, leaves the input device 0.29 V at 17 units
xbsw0  vcasp_ref  vdd   bu0   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ read switch replica
xbsr0  bu0        vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device, the diode's own
xbsw1  vcasp_ref  vdd   bu1   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ read switch replica
xbsr1  bu1        vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device, the level shift's
xcrf   vcasp_ref  vss             sky130_fd_pr__cap_mim_m3_1 w=72 l=36                                         $ filters a row step's vbias dip

* level shift: one follower VGS on top of the reference
xbpr   vcasp_gate vcasp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ copy of the diode, one unit
xbnr   vcasp_gate vcasp_gate vcasp_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of one follower finger, same current and VSB

* Follower, eight units. A plain source follower is used, not a flipped
* one. The shunt nfet of a flipped follower needs a VGS above vcasp plus a
* VDSsat, and vcasp reaches 0.59 V at ff, 1.98 V, 85 C. A pfet shunt left a
* slow tail of 3 to 6 mV after a swap. With 8 units and 2 pF a swap's kick
* of about 30 mV is within 1.5 mV at the end of the reset. vcasp sits 4 mV
* above the reference, because the follower fingers work at a VDS near
* 1.5 V and the replica diode at its own VGS.
xbf0   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf1   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf2   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf3   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf4   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf5   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf6   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger
xbf7   vdd        vcasp_gate vcasp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ follower finger

* The follower's sinks have no switch replica, because vcasp is only
* 0.10 V at sf, 1.62 V, -20 C.
xbk0   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk1   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk2   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk3   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk4   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk5   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk6   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device
xbk7   vcasp      vbias vss   vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ unit device

* The capacitor takes a swap's gate charge while the follower is cut off.
xcvp   vcasp      vss             sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                         $ holds a swap's kick near 25 mV

* test sink's cascode bias, from the quiet reference
xbpn   vcasn      vcasp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ copy of the bias diode, one unit
xbn1   vcasn      vcasn bn    vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ copy of the sink cascode
xbn2   bn         bn    vss   vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58         $ copy of the clamp's auxiliary device, puts tsk near rbl

.ends out_mirror
