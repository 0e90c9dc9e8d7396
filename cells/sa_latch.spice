* ============================================================================
* sa_latch.spice   StrongARM latch with set-reset output stage
* ============================================================================

.subckt sa_latch inp inn clk q qb vdd vss

* clock inverter
xclk_p    clk_b   clk     vdd     vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ drives tail and four precharge gates
xclk_n    clk_b   clk     vss     vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58   $ drives tail and four precharge gates

* input pair and tail
xtail     tail    clk_b   vss     vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ as wide as one input device
xin_p     drain_p inp     tail    vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 0.5 um2, offset divided by the preamplifier
xin_n     drain_n inn     tail    vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 0.5 um2, offset divided by the preamplifier

* cross-coupled pair
xcross_np latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ twice the input pair, regenerates fast
xcross_nn latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ twice the input pair, regenerates fast
xcross_pp latch_p latch_n vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ restores the high side at 1.62 V
xcross_pn latch_n latch_p vdd     vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ restores the high side at 1.62 V

* precharge while clk is high
xpre_lp   latch_p clk_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 50 ns to precharge
xpre_ln   latch_n clk_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 50 ns to precharge
xpre_dp   drain_p clk_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 50 ns to precharge
xpre_dn   drain_n clk_b   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, 50 ns to precharge

* The set-reset gates load their inputs differently in each state, which gave
* the latch a hysteresis of 7 mV. Equal inverters isolate the latch nodes.
xbuf_pp   set     latch_p vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, light load on latch_p
xbuf_pn   set     latch_p vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, light load on latch_p
xbuf_np   clear   latch_n vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, light load on latch_n
xbuf_nn   clear   latch_n vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, light load on latch_n

* set-reset latch of two NOR gates, holds through precharge
xsr_qp1   q_mid   clear   vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair, twice the nfet
xsr_qp2   q       qb      q_mid   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair, twice the nfet
xsr_qn1   q       clear   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsr_qn2   q       qb      vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsr_bp1   qb_mid  set     vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair, twice the nfet
xsr_bp2   qb      q       qb_mid  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair, twice the nfet
xsr_bn1   qb      set     vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xsr_bn2   qb      q       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum

.ends sa_latch
