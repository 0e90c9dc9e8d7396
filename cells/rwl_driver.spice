* ============================================================================
* rwl_driver.spice   Read word line driver, passes vbias
* ============================================================================

.subckt rwl_driver act rwl vbias vdd vss

* act inverter
xinv_p actb act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, drives two gates
xinv_n actb act vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, drives two gates

* pass and pull-down
xpass vbias act  rwl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ VGS 1.2 V at 0.6 V, a few kohm into the rwl gate
xoff  rwl   actb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds rwl at vss for an idle row

.ends rwl_driver
