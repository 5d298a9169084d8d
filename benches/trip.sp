* TOLUMA comparator trip point against kdV with the code forced
* ------------------------------------------------------------------------------
* trip.sp  -  trip error of the comparator at codes 0, 8 and 15
* ------------------------------------------------------------------------------
* The replica outputs are copied by bench sources at their own common mode, and
* the signal difference that trips the comparator is found by bisection.
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc

* the comparator's signal inputs come from the bench
xcmp     in_p in_n ref_p ref_n cmp_clk dec vdd 0 comparator
vin_p    in_p     0        1.5
vin_n    in_n     0        1.5

.control
set num_threads=1
setplot const
let worst = 0
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all
alter vrep_en dc = $supply_text

foreach code 0 8 15
  foreach bit 0 1 2 3
    let level = (floor($code / 2^$bit) % 2) * $supply_text
    alter vcode$bit dc = $&level
  end

  * the replica's own common mode and the reference difference at this code
  op
  let rep_cm = (v(rep_p) + v(rep_n)) / 2
  let ref_diff = v(ref_p) - v(ref_n)
  set rep_cm_text = "$&rep_cm"
  set ref_diff_text = "$&ref_diff"
  setplot const
  destroy all
  let low = 0.8 * $ref_diff_text
  let high = 1.2 * $ref_diff_text
  let step = 0
  while step < 14
    let middle = (low + high) / 2
    let upper = $rep_cm_text + middle / 2
    let lower = $rep_cm_text - middle / 2
    alter vin_p dc = $&upper
    alter vin_n dc = $&lower
    tran 20p 19.5n
    let dec_end = v(dec)[length(v(dec)) - 1]
    let ref_now = v(ref_p)[length(v(dec)) - 1] - v(ref_n)[length(v(dec)) - 1]
    set ref_now_text = "$&ref_now"
    set decision = 0
    if dec_end > $supply_text / 2
      set decision = 1
    end
    setplot const
    destroy all
    if $decision = 1
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  * against the reference difference as loaded by the comparator at the trip
  let trip_error = 100 * ((low + high) / 2 - $ref_now_text) / $ref_now_text
  echo "trip_error_pct_code$code = $&trip_error"
  if abs(trip_error) > worst
    let worst = abs(trip_error)
  end
end
echo "trip_error_worst_pct = $&worst"
.endc
.end
