* ============================================================================
* dac_stage.spice   DAC at word 0 or 23 with the comparator node's load
* ============================================================================

* The deck sets heavy (0 for word 0, 1 for word 23), feeds node with its own
* current, and places the Tian probe between dac_out and dac_in.

* DAC, loop opened at amp and gate, word 0 or 23 (bit 3 clear in both)
vd4 d4 0 {vdd*heavy}
vd3 d3 0 0
vd2 d2 0 {vdd*heavy}
vd1 d1 0 {vdd*heavy}
vd0 d0 0 {vdd*heavy}
xdac d0 d1 d2 d3 d4 node dac_out dac_in vbias vref_clamp vdd 0 ref_dac

* comparator node: its capacitance, and the reset level through a high
* resistance
cnode     node 0 200f
rnode     node reset_level 100k
vreset    reset_level 0 0.8
