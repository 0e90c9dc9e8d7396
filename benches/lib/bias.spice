* ============================================================================
* bias.spice   Bench bias generator for vbias and vref_clamp
* ============================================================================

* The chip's bias generator, outside the IP: vbias from sixteen read-port
* replicas fed by 16 uA (3.6 kohm at tt), vref_clamp from a pfet diode that
* mirrors the auxiliary current into both amplifier loads. rsource adds
* series resistance on vbias; its 1 ohm default stands for none.

.subckt rocmac_bias vbias vref_clamp vdd vss iref=16u iaux=1.5u rsource=1
* Both references have a compliance of about 0.2 V, so that at power-up
* neither drives its node past a rail.
bref vdd vgen i = {iref}*(1 - exp(-max(v(vdd) - v(vgen), 0)/0.05))
rsource vgen vbias {rsource}
xrep0  vgen vgen vdd vss rocmac_bias_replica
xrep1  vgen vgen vdd vss rocmac_bias_replica
xrep2  vgen vgen vdd vss rocmac_bias_replica
xrep3  vgen vgen vdd vss rocmac_bias_replica
xrep4  vgen vgen vdd vss rocmac_bias_replica
xrep5  vgen vgen vdd vss rocmac_bias_replica
xrep6  vgen vgen vdd vss rocmac_bias_replica
xrep7  vgen vgen vdd vss rocmac_bias_replica
xrep8  vgen vgen vdd vss rocmac_bias_replica
xrep9  vgen vgen vdd vss rocmac_bias_replica
xrep10 vgen vgen vdd vss rocmac_bias_replica
xrep11 vgen vgen vdd vss rocmac_bias_replica
xrep12 vgen vgen vdd vss rocmac_bias_replica
xrep13 vgen vgen vdd vss rocmac_bias_replica
xrep14 vgen vgen vdd vss rocmac_bias_replica
xrep15 vgen vgen vdd vss rocmac_bias_replica
xdiode vref_clamp vref_clamp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
baux vref_clamp vss i = {iaux}*(1 - exp(-max(v(vref_clamp) - v(vss), 0)/0.05))
.ends rocmac_bias

* read port with its switch always on, diode connected
.subckt rocmac_bias_replica top gate vdd vss
xsw  top vdd mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrc mid gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends rocmac_bias_replica
