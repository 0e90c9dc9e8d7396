Rocmac power-up bench: slow supply ramps and a brown-out, then MAC 16
* ============================================================================
* powerup.sp   Slow power-up and brown-out, bias start and conversion
* ============================================================================

* dip = 0 ramps the supply from 0 in ramp seconds. dip = 1 starts at vdd,
* dips to 1.0 V for 1 us from 1 us with 100 ns edges, and returns.
.param ramp = 10u
.param dip = 0
.param vlow = 1.0

.include benches/lib/bias.spice
.include benches/lib/rows.spice
.include benches/lib/loads.spice
.include cells/rocmac_core.spice
.include benches/lib/rocmac_column_supplies.spice
.include cells/sar_ctrl_cosim.spice

* t90 is when the supply last passes 90 %. The clock starts 1 us later, and
* not before the supply is back at vdd.
.param tdown = 1u
.param tup = {tdown + 1.1u}
.param t90 = {dip ? tup + 0.1u*(0.9*vdd - vlow)/(vdd - vlow) : 0.9*ramp}
.param tfull = {dip ? tup + 0.2u : ramp}
.param tclock = {max(t90 + 1u, tfull + 100n)}
.param tact = {tclock + 450n}
.param tstart = {tact + 200n}
.param tend = {tstart + 800n}

vdd vdd 0 pwl(0 {dip*vdd} {tdown} {dip ? vdd : vdd*tdown/ramp} {tdown+0.1u} {dip ? vlow : vdd*(tdown+0.1u)/ramp}
+ {tup} {dip ? vlow : vdd*tup/ramp} {tup+0.1u} {dip ? vdd : vdd*(tup+0.1u)/ramp} {dip ? tup+0.2u : ramp} {vdd})
xbias vbias vref_clamp vdd 0 rocmac_bias

* The clock is held low through the ramp or the dip. rst_n falls just after
* time zero or as the dip starts, and is held until the clock has run 150 ns.
vclk   clk_s   0 pulse(0 {vdd} {tclock} 200p 200p 49.8n 100n)
rclk   clk_s   clk   500
vrst   rst_s   0 pwl(0 {vdd} {dip ? tdown : 5n} {vdd} {dip ? tdown+0.2n : 5.2n} 0 {tclock+150n} 0 {tclock+150.2n} {vdd})
rrst   rst_s   rst_n 500
vstart start_s 0 pwl(0 0 {tstart} 0 {tstart+200p} {vdd} {tstart+100n} {vdd} {tstart+100.2n} 0)
rstart start_s start 500
vtm    tm      0 0

* all ones written after the clock starts, all rows active two periods
* before start
xrows wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wbl wblb vdd 0 rocmac_rows mac=16 tw={tclock+50n} ta={tact}

* The comparator's supply has its own ammeter: its current is that of the
* bias core and the branches that copy it while the clock is held.
vsup_comparator vdd vdd_comparator 0

xcol vdd vdd vdd vdd vdd_comparator vdd vdd 0 clk rst_n start
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ wbl wblb tm vbias vref_clamp code4 code3 code2 code1 code0 done test_out rocmac_column_supplies

xloads test_out code4 code3 code2 code1 code0 done 0 rocmac_loads

* times and levels as nodes, for the figures
vt90  t90v  0 {t90*1e6}
rt90  t90v  0 1meg
vtcl  tclv  0 {tclock*1e6}
rtcl  tclv  0 1meg
vtend tendv 0 {tend*1e6}
rtend tendv 0 1meg

* The cosimulated controller runs one analysis only, so the transient is
* the deck's one analysis.
.option method=gear
* The step is capped at a thousandth of the ramp, because ngspice would
* otherwise cap it at the 2 ns print step through a whole ramp.
.param tmax = {dip ? 2n : ramp/1000}
.tran 2n {tend + 10n} 0 {tmax}

.control
save v(vdd) i(vsup_comparator) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(t90v) v(tclv) v(tendv)
run
let t90 = 1e-6*v(t90v)[0]
let tclock = 1e-6*v(tclv)[0]
let tend = 1e-6*v(tendv)[0]
set t90 = "$&t90"
set tclock = "$&tclock"
set tend = "$&tend"

* Bias current settled just before the clock starts, and the first time
* after 90 % supply at which it is within 10 % of that level. A core that
* never starts leaves no current and no right code.
let tsettled = $tclock - 10n
meas tran icomp_final find i(vsup_comparator) at=$&tsettled
let icomp = i(vsup_comparator)/icomp_final
let ready = (icomp ge 0.9)*(icomp le 1.1)*(time ge $t90)
let bias_us = 1e6*(vecmin(time*ready + 1*(1 - ready)) - $t90)
let icomp_ua = 1e6*abs(icomp_final)

meas tran vsupply find v(vdd) at=$tend
meas tran c4 find v(code4) at=$tend
meas tran c3 find v(code3) at=$tend
meas tran c2 find v(code2) at=$tend
meas tran c1 find v(code1) at=$tend
meas tran c0 find v(code0) at=$tend
meas tran doneval find v(done) at=$tend
let half = vsupply/2
let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let code_error = abs(code - 16)
if doneval < half
  let code_error = 99
end
if icomp_ua < 0.5
  let bias_us = 99
end
print bias_us icomp_ua code code_error
.endc
.end
