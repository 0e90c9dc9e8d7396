* ============================================================================
* cim_cell.spice   8T weight cell with current-source read port
* ============================================================================

.subckt cim_cell wwl wbl wblb rwl rbl vdd vss

* storage latch
xpu_q   q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long pull-up keeps the write margin at fs
xpd_q   q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, no read current through it
xpu_qb  qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long pull-up keeps the write margin at fs
xpd_qb  qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, no read current through it

* write access
xax_q   wbl  wwl q  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ 1.5x the pull-up strength
xax_qb  wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ 1.5x the pull-up strength

* read port
xrd_sw  rbl q   mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ few mV at 1 uA, longer for low off-leakage
xrd_src mid rwl vss vss sky130_fd_pr__nfet_01v8 w=5    l=5    ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 25 um2 unit source, 1.1 % sigma, under 0.3 % per 50 mV

.ends cim_cell
