* ------------------------------------------------------------------------------
* gmr_measure.inc  -  replica gm.R at the held word and at code 8
* ------------------------------------------------------------------------------
* gm.R is the slope of the pair's output between +dV and -dV, which the swap
* gives without moving the common mode. gm_search.inc must run first. The LNA's
* bias error compares M1's current with five times its mirror's, both from the
* core's port currents, at the held word.

.control
setplot const
let gmr_target = 2
let lna_mirror_ratio = 5
let gmr_word = held
let gmr_pass = 0
let gmr_held_error = 0
let gmr_mid_error = 0

while gmr_pass < 2
  if gmr_pass = 1
    let gmr_word = 16
  end
  foreach bit 0 1 2 3
    let level = (floor(gmr_word / 2^($bit + 1)) % 2) * search_vdd
    alter vcode$bit dc = $&level
  end
  let level = (gmr_word % 2) * search_vdd
  alter vhalf dc = $&level
  alter vrep_en dc = $&search_vdd

  alter vswap dc = 0
  op
  if gmr_pass = 0
    let lna_ratio = (i(vsense_ld) + i(vsense_bleed)) / i(vsense_mb)
    set lna_ratio = "$&lna_ratio"
  end
  let out_plus = v(rep_p) - v(rep_n)
  let gate_plus = v(rep_gp) - v(rep_gn)
  set out_plus = "$&out_plus"
  set gate_plus = "$&gate_plus"
  alter vswap dc = $&search_vdd
  op
  let out_minus = v(rep_p) - v(rep_n)
  let gate_minus = v(rep_gp) - v(rep_gn)
  let gmr = ($out_plus - out_minus) / ($gate_plus - gate_minus)
  set gmr_text = "$&gmr"
  setplot const
  destroy all
  let error = 100 * ($gmr_text - gmr_target) / gmr_target
  if gmr_pass = 0
    let gmr_held_error = abs(error)
  else
    let gmr_mid_error = error
  end
  let gmr_pass = gmr_pass + 1
end
alter vrep_en dc = 0
alter vswap dc = 0
echo "gmr_error_pct = $&gmr_held_error"
let lna_bias_error = 100 * abs($lna_ratio / lna_mirror_ratio - 1)
echo "lna_bias_error_pct = $&lna_bias_error"
echo "gmr_untrimmed_pct = $&gmr_mid_error"
.endc
