Rocmac vbias load bench: capacitance on vbias and charge of a step of all rows
* ============================================================================
* vbias_load.sp   Load of the column on its vbias pin
* ============================================================================

.include benches/lib/bias.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include cells/rocmac_column.spice
.include build/rtl/sar_ctrl_cells.spice

vdd vdd 0 {vdd}

* The bench bias sets the level and vref_clamp. vbias itself comes from an
* ideal copy of that level through vprobe, which carries the column's whole
* vbias current and the AC drive.
xbias vlevel vref_clamp vdd 0 rocmac_bias
ecopy vcopy 0 vlevel 0 1
vprobe vcopy vbias dc 0 ac 1

* every weight 1, held by an open write port; all rows switch together
vwwl  wwl_on 0 {vdd}
vwbl  wbl 0 {vdd}
vwblb wblb 0 0
vact  act_s 0 dc 0 pwl(0 0 100n 0 100.2n {vdd})
ract  act_s act 500

* controller held in reset, clock low, DAC word 0
vclk   clk   0 0
vrst   rst_n 0 0
vstart start 0 0
vtm    tm    0 0

xcol vdd 0 clk rst_n start
+ act act act act act act act act act act act act act act act act
+ wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on wwl_on
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column
xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

.control
save i(vprobe) v(vbias) v(vdd)
op
let vsupply = v(vdd)
let vbias_v = v(vbias)
set supply = "$&vsupply"
print vbias_v

* capacitance at 100 kHz, rows idle and active; the AC drive pulls vbias
* down, so the current through vprobe is -j w C
ac lin 1 100k 100k
let c_idle_pf = -1e12*imag(i(vprobe))/(2*pi*100k)
alter vact dc = $supply
ac lin 1 100k 100k
let c_active_pf = -1e12*imag(i(vprobe))/(2*pi*100k)
let c_idle_pf = ac1.c_idle_pf
print c_idle_pf c_active_pf

* charge drawn by a step of all 16 rows at 100 ns, less the steady current
alter vact dc = 0
tran 0.2n 600n
meas tran q_step integ i(vprobe) from=100n to=600n
meas tran i_after avg i(vprobe) from=580n to=600n
let step_charge_pc = 1e12*(q_step - 500n*i_after)
print step_charge_pc
.endc
.end
