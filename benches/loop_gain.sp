* TOLUMA LNA bias loop gain by double injection
* ------------------------------------------------------------------------------
* loop_gain.sp  -  sense amplifier loop margin at codes 2, 8, 15
* ------------------------------------------------------------------------------
* Runs only on a netlist copy whose lna has the probe pair vloop_probe and
* iloop_probe between the sense amplifier's output (vb_amp) and vb, as made by
* make record-loop-gain. Each code runs voltage then current injection, and
* the return ratio follows from both (Tian's method). RF input and LNA output
* stay on their bench loads.
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc
.param loop_v = 1
.param loop_i = 0

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const
let margin_min = 360
let crossover_min = 1e12

foreach word 2 8 15
  * ---------------------------------------------------------------- code lines
  * reset restores every source, so the code is set again after each one
  let bit0 = $supply * (floor($word / 1) % 2)
  let bit1 = $supply * (floor($word / 2) % 2)
  let bit2 = $supply * (floor($word / 4) % 2)
  let bit3 = $supply * (floor($word / 8) % 2)

  * ---------------------------------------------------------------- two injections
  alterparam loop_v = 1
  alterparam loop_i = 0
  reset
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  ac dec 40 1k 10g
  set voltage_plot = $curplot
  alterparam loop_v = 0
  alterparam loop_i = 1
  reset
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  ac dec 40 1k 10g
  set current_plot = $curplot

  let v1 = {$voltage_plot}.v(xcore.xlna.vb_amp)
  let i1 = {$voltage_plot}.i(v.xcore.xlna.vloop_probe)
  let v2 = v(xcore.xlna.vb_amp)
  let i2 = i(v.xcore.xlna.vloop_probe)
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)

  * ---------------------------------------------------------------- margin
  meas ac dc_gain_db find loop_db at = 1k
  meas ac dc_phase find loop_deg at = 1k
  meas ac crossover when loop_db = 0 fall = 1
  meas ac phase_at find loop_deg at = crossover
  let margin = 180 + phase_at
  echo "code $word: dc gain $&dc_gain_db dB at $&dc_phase deg, crossover $&crossover Hz, margin $&margin deg"
  if margin < margin_min
    let margin_min = margin
  end
  if crossover < crossover_min
    let crossover_min = crossover
  end
  setplot const
end

let crossover_min_mhz = crossover_min / 1e6
echo "phase_margin_deg = $&margin_min"
echo "crossover_mhz = $&crossover_min_mhz"
.endc
.end
