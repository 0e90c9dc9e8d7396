* ============================================================================
* park_sink.spice   Sink of the parked columns' currents
* ============================================================================

.subckt park_sink park vdd vss

* Diode-connected sink of 3 to 51 units. It only has to keep park low enough
* for the park cascodes to stay saturated, so it needs no reference.
xdiode park park vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.7 V at 51 units, well under vcasp + |Vtp|

.ends park_sink
