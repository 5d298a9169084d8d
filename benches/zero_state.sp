* TOLUMA LNA sense amplifier drive out of the zero state
* ------------------------------------------------------------------------------
* zero_state.sp  -  amplifier current into vb with the LNA held off
* ------------------------------------------------------------------------------
* Runs only on a netlist copy whose lna holds vb at 0 V and the amplifier's
* output (vb_amp) at 0.4 V, as made by make record-zero-state. With M1 and MB
* off both dividers sit near vdd / 4, and only the 3 % divider step makes the
* amplifier pull vb up. A positive i_up_na leaves the zero state. The word is
* code 8, which gm_cal drives from reset.
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc

.control
set num_threads=1
op
let supply = v(vdd)
alter vcode3 dc = $&supply
op
let i_up_na = 1e9 * i(v.xcore.xlna.vhold)
let step_mv = 1000 * (v(xcore.xlna.drain_sense) - v(xcore.xlna.out_sense))
echo "i_up_na = $&i_up_na"
echo "step_mv = $&step_mv"
.endc
.end
