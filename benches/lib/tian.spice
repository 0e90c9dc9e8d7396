* ============================================================================
* tian.spice   Tian loop gain and phase margin at one break
* ============================================================================

* Control lines for a deck's .control block. $loop names the break: a
* series source vprobe_$loop from the driving side ($loop_out) to the driven
* side ($loop_in), and a current source iprobe_$loop into the driving side.
* The plot with pm and fu_mhz is kept in result_$loop_$state.

* voltage injection, then current injection
alter vprobe_$loop ac=1
alter iprobe_$loop ac=0
ac dec 20 1 10g
set injected = $curplot
alter vprobe_$loop ac=0
alter iprobe_$loop ac=1
ac dec 20 1 10g
alter iprobe_$loop ac=0

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -{$injected}.v({$loop}_out)/{$injected}.v({$loop}_in)
let ti = -(1 + i(vprobe_$loop))/i(vprobe_$loop)
let gain = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(gain)
let phase = 180/pi*cph(gain)
meas ac fu when magnitude=1 fall=1 > /dev/null
meas ac phase_fu find phase at=fu > /dev/null
let pm = 180 + phase_fu
let fu_mhz = fu/1e6
set result_{$loop}_{$state} = $curplot
