* ============================================================================
* rocmac_core.spice   Sixteen weight cells, dummies and bitline clamp
* ============================================================================

.subckt rocmac_core wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wbl wblb rbl mir amp gate vbias vref_clamp vdd vss

* dummy, top end
xdum_top vss wbl wblb vss rbl vdd vss cim_cell

* weight cells
xcell15 wwl15 wbl wblb rwl15 rbl vdd vss cim_cell
xcell14 wwl14 wbl wblb rwl14 rbl vdd vss cim_cell
xcell13 wwl13 wbl wblb rwl13 rbl vdd vss cim_cell
xcell12 wwl12 wbl wblb rwl12 rbl vdd vss cim_cell
xcell11 wwl11 wbl wblb rwl11 rbl vdd vss cim_cell
xcell10 wwl10 wbl wblb rwl10 rbl vdd vss cim_cell
xcell9  wwl9  wbl wblb rwl9  rbl vdd vss cim_cell
xcell8  wwl8  wbl wblb rwl8  rbl vdd vss cim_cell
xcell7  wwl7  wbl wblb rwl7  rbl vdd vss cim_cell
xcell6  wwl6  wbl wblb rwl6  rbl vdd vss cim_cell
xcell5  wwl5  wbl wblb rwl5  rbl vdd vss cim_cell
xcell4  wwl4  wbl wblb rwl4  rbl vdd vss cim_cell
xcell3  wwl3  wbl wblb rwl3  rbl vdd vss cim_cell
xcell2  wwl2  wbl wblb rwl2  rbl vdd vss cim_cell
xcell1  wwl1  wbl wblb rwl1  rbl vdd vss cim_cell
xcell0  wwl0  wbl wblb rwl0  rbl vdd vss cim_cell

* dummy, bottom end
xdum_bot vss wbl wblb vss rbl vdd vss cim_cell

* clamp
xclamp rbl mir amp gate vbias vref_clamp vdd vss bl_clamp

* estimated wires, 18 cells of 6 um on metal 2
crbl_wire  rbl  vss 12f
cwbl_wire  wbl  vss 15f
cwblb_wire wblb vss 15f

.ends rocmac_core
