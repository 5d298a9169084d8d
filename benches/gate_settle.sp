* TOLUMA LNA bias settling after a trim word step
* ------------------------------------------------------------------------------
* gate_settle.sp  -  M1 current settling after a two-code step
* ------------------------------------------------------------------------------
* The word steps from code 7 to code 9 and back, replica off. Each settling time
* runs from the step to the last time M1's current, i(vsense_ld) +
* i(vsense_bleed), is more than 1 % off its level at the end of that step. MB's
* current, i(vsense_mb), is timed the same way: it follows the DAC, whose own
* settling bounds M1's. The gate's drift is taken from 1.2 us after each step,
* when frontend starts RF after done, to the end of that step.
.include $ROOT/benches/core_bias.inc

* ---------------------------------------------------------------- timing
.param t_up      = 100n
.param t_down    = 2.6u
.param t_stop    = 5.1u
.param t_edge    = 100p
.csparam t_up    = {t_up}
.csparam t_down  = {t_down}
.csparam t_stop  = {t_stop}

* ---------------------------------------------------------------- word lines
* code 7 (0111) to code 9 (1001) at t_up, and back at t_down
.param t_up_end   = {t_up + t_edge}
.param t_down_end = {t_down + t_edge}
vcode0   code0_s  0  {vdd}
vcode1   code1_s  0  pwl(0 {vdd} {t_up} {vdd} {t_up_end} 0 {t_down} 0 {t_down_end} {vdd})
vcode2   code2_s  0  pwl(0 {vdd} {t_up} {vdd} {t_up_end} 0 {t_down} 0 {t_down_end} {vdd})
vcode3   code3_s  0  pwl(0 0 {t_up} 0 {t_up_end} {vdd} {t_down} {vdd} {t_down_end} 0)
vhalf    half_s   0  0
vrep_en  rep_en_s 0  0
vswap    swap_s   0  0

rcode0   code0_s  code0   50
rcode1   code1_s  code1   50
rcode2   code2_s  code2   50
rcode3   code3_s  code3   50
rhalf    half_s   half    50
rrep_en  rep_en_s rep_en  50
rswap    swap_s   swap    50

.control
set num_threads=1
save i(vsense_ld) i(vsense_bleed) i(vsense_mb) v(lna_gate)
tran 1n $&t_stop 0 2n

let i_m1 = i(vsense_ld) + i(vsense_bleed)
let t_up_final   = t_down - 100n
let t_down_final = t_stop - 100n
meas tran i_low  avg i_m1 from = 0 to = $&t_up
meas tran i_high avg i_m1 from = $&t_up_final to = $&t_down
meas tran i_back avg i_m1 from = $&t_down_final to = $&t_stop
meas tran i_mb_high avg i(vsense_mb) from = $&t_up_final to = $&t_down
meas tran i_mb_back avg i(vsense_mb) from = $&t_down_final to = $&t_stop
meas tran gate_high find v(lna_gate) at = $&t_down
meas tran gate_back find v(lna_gate) at = $&t_stop

* ---------------------------------------------------------------- step up
let off_up = abs(i_m1 / i_high - 1) - 0.01
meas tran t_up_settled when off_up = 0 cross = last from = $&t_up to = $&t_down
let t_probe = t_up + 1u
meas tran i_up_1us find i_m1 at = $&t_probe
let mb_off_up = abs(i(vsense_mb) / i_mb_high - 1) - 0.01
meas tran t_mb_up_settled when mb_off_up = 0 cross = last from = $&t_up to = $&t_down
let t_probe = t_up + 1.2u
meas tran gate_up_rf find v(lna_gate) at = $&t_probe

* ---------------------------------------------------------------- step down
let off_down = abs(i_m1 / i_back - 1) - 0.01
meas tran t_down_settled when off_down = 0 cross = last from = $&t_down to = $&t_stop
let t_probe = t_down + 1u
meas tran i_down_1us find i_m1 at = $&t_probe
let mb_off_down = abs(i(vsense_mb) / i_mb_back - 1) - 0.01
meas tran t_mb_down_settled when mb_off_down = 0 cross = last from = $&t_down to = $&t_stop
let t_probe = t_down + 1.2u
meas tran gate_down_rf find v(lna_gate) at = $&t_probe

* ---------------------------------------------------------------- figures
let settle_up_ns   = 1e9 * (t_up_settled - t_up)
let settle_down_ns = 1e9 * (t_down_settled - t_down)
let gate_settle_ns = max(settle_up_ns, settle_down_ns)
let mb_settle_ns   = 1e9 * max(t_mb_up_settled - t_up, t_mb_down_settled - t_down)
let step_pct       = 100 * (i_high / i_low - 1)
let off_up_1us_pct   = 100 * abs(i_up_1us / i_high - 1)
let off_down_1us_pct = 100 * abs(i_down_1us / i_back - 1)
let return_pct     = 100 * abs(i_back / i_low - 1)
let gate_drift_mv  = 1e3 * max(abs(gate_high - gate_up_rf), abs(gate_back - gate_down_rf))
let i_m1_ma        = 1e3 * i_low
echo "i_m1_ma = $&i_m1_ma"
echo "step_pct = $&step_pct"
echo "return_pct = $&return_pct"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "off_up_1us_pct = $&off_up_1us_pct"
echo "off_down_1us_pct = $&off_down_1us_pct"
echo "gate_drift_mv = $&gate_drift_mv"
echo "mb_settle_ns = $&mb_settle_ns"
echo "gate_settle_ns = $&gate_settle_ns"
.endc
.end
