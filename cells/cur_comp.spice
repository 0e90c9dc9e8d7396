* ============================================================================
* cur_comp.spice   Current comparator with class-AB reset level
* ============================================================================

.subckt cur_comp in clk clkd outp outn hold vdd vss

* ----------------------------------------------------------------------------
* Bias core
* ----------------------------------------------------------------------------

* beta multiplier in weak inversion, 0.5 uA a branch
xbias_pd   pbias   pbias   vdd     vdd sky130_fd_pr__pfet_01v8     w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ long, little change with VSD
xbias_pm   nbias   pbias   vdd     vdd sky130_fd_pr__pfet_01v8     w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ long, little change with VSD
xbias_nd   nbias   nbias   vss     vss sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58    $ unit of every nbias copy
xbias_nk   pbias   nbias   degen   vss sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ eight units, I R = n Ut ln 8
xbias_r    degen   vss     vss         sky130_fd_pr__res_high_po_0p35 l=170                                            $ about 170 kohm

* start-up
xstart_pu1 start   vss     pull    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ two in series, about 0.25 uA, starts the core within the power-up row
xstart_pu2 pull    vss     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ two in series, about 0.25 uA, starts the core within the power-up row
xstart_pd  start   nbias   vss     vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ four units, beats the pull-up
xstart_kk  pbias   start   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ small, only has to tip the core

* ----------------------------------------------------------------------------
* Reset level
* ----------------------------------------------------------------------------

* vref branch, 0.5 uA
* The branch stacks a pfet source, the shift and the diode pair, so it sets
* the comparator's lowest supply. The shift and the followers run at a low
* current density, and the diode pair is short, to keep the source more than
* 0.15 V from triode at 1.62 V in every corner.
xref_src   vfollow pbias   vdd     vdd sky130_fd_pr__pfet_01v8     w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ copy of xbias_pd
xref_shift vfollow vfollow vref    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58   $ half a follower
xref_dtop  vref    vref    vmid    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ in series, half a sink
xref_dbot  vmid    vref    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ in series, half a sink
xref_decap vfollow vss                 sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                          $ 100 fF beside the follower gates

* Push-pull output: eight times the vref branch, so hold idles near vref with
* about 4 uA standing. The followers push and the diodes pull, and each side
* gains current as the node moves its way, so a railed node returns in a few ns.
xfollow_1  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_2  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_3  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_4  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_5  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_6  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_7  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_8  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_9  vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_10 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_11 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_12 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_13 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_14 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_15 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xfollow_16 vdd     vfollow hold    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ one of sixteen
xsink_1    hold    hold    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ copy of one stack half
xsink_2    hold    hold    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ copy of one stack half
xsink_3    hold    hold    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ copy of one stack half
xsink_4    hold    hold    vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ copy of one stack half

* reset switch
xreset_n   in      reset   hold    vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58    $ lvt, body effect starves nfet_01v8 at 1.62 V
xreset_p   in      reset_b hold    vdd sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ carries the sink current above 0.95 V
xreset_d   in      reset_b in      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.4  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ sized so the release moves the node under 1.5 mV

* ----------------------------------------------------------------------------
* Integrating node and preamplifier
* ----------------------------------------------------------------------------

xnode_cap  in      vss                 sky130_fd_pr__cap_mim_m3_1  w=7    l=7                                          $ 100 fF, 210 fF with 75 fF of the node's own

* The preamplifier compares the node with hold itself, so the offset of the
* push-pull stage against vref does not reach the decision.
xpre_in    outn    in      tail    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ lvt, leaves the tail 0.1 V above VDSsat
xpre_ref   outp    hold    tail    vss sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ lvt, leaves the tail 0.1 V above VDSsat
xpre_tail  tail    nbias   vss     vss sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58    $ four units, 2 uA
xpre_loadn vdd     outn    vss         sky130_fd_pr__res_high_po_0p35 l=190                                            $ 190 kohm, gain about 4
xpre_loadp vdd     outp    vss         sky130_fd_pr__res_high_po_0p35 l=190                                            $ 190 kohm, gain about 4

* The latch pulls its inputs down by most of a volt as its tail switch closes.
* These capacitors keep that kick to tens of millivolts, common mode.
xpre_capn  outn    vss                 sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                          $ 50 fF
xpre_capp  outp    vss                 sky130_fd_pr__cap_mim_m3_1  w=5    l=5                                          $ 50 fF

* ----------------------------------------------------------------------------
* Delay chain and phases
* ----------------------------------------------------------------------------

xdl_in_p   clk_b   clk     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ balanced edges
xdl_in_n   clk_b   clk     vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum

* Two slow-falling stages delay both clock edges. Starved nfets vary less over
* the corners than starved pfets would.
xdl_a_p    slow_a  clk_b   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum
xdl_a_n    slow_a  clk_b   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=5.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ starved, sets t_d with the drawn wiring
xdl_b_p    slow_b  slow_a  vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum
xdl_b_n    slow_b  slow_a  vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=5.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ starved, sets t_d with the drawn wiring
xdl_c_p    clk_late slow_b vdd     vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ long, limits crossbar current
xdl_c_n    clk_late slow_b vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ long, limits crossbar current
xdl_d_p    clkd    clk_late vdd    vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ drives the controller's clock
xdl_d_n    clkd    clk_late vss    vss sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ drives the controller's clock

* reset while clk and clk_late are both low
xrs_pa     reset_m clk     vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ series pair, twice the nfet
xrs_pb     reset   clk_late reset_m vdd sky130_fd_pr__pfet_01v8    w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ series pair, twice the nfet
xrs_na     reset   clk     vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum
xrs_nb     reset   clk_late vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum
xrs_bp     reset_b reset   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ balanced edges
xrs_bn     reset_b reset   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum

.ends cur_comp
