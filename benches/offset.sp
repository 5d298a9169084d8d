* TOLUMA offset of the gm.R decision, referred to the replica gate
* ------------------------------------------------------------------------------
* offset.sp  -  comparator and replica pair offset at the replica gate
* ------------------------------------------------------------------------------
* The replica runs at code 8 in both swap states. A bench source in series with
* the comparator's ref_n input is bisected to the trip point in each state. The
* swap reverses the signal and kdV but not the offsets, so half the sum of the
* two trip points is the offset alone, which gm.R refers to the replica gate.
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc

xcmp     rep_p rep_n ref_p cmp_ref_n cmp_clk dec vdd 0 comparator
vtrip    cmp_ref_n ref_n    0

.control
set num_threads=1

* Every decision solves a fresh operating point. ngspice's own order stands:
* Newton, then gmin stepping, then source stepping. Source stepping alone failed
* in a few samples of the extracted core.
setplot const
let trip_straight = 0
let trip_swapped = 0
let out_straight = 0
let out_swapped = 0
let gate_straight = 0
let gate_swapped = 0
let railed = 0

* ---------------------------------------------------------------- code 8, replica on
op
let supply = v(vdd)
set supply_text = "$&supply"
setplot const
destroy all
alter vrep_en dc = $supply_text
alter vcode3 dc = $supply_text

let pass = 0
while pass < 2
  let level = pass * $supply_text
  alter vswap dc = $&level
  alter vtrip dc = 0

  * replica outputs and gate drive in this state
  op
  let out_now = v(rep_p) - v(rep_n)
  let gate_now = v(rep_gp) - v(rep_gn)
  let start_now = v(ref_p) - v(ref_n) - out_now
  set out_text = "$&out_now"
  set gate_text = "$&gate_now"
  set start_text = "$&start_now"
  setplot const
  destroy all
  if pass = 0
    let out_straight = $out_text
    let gate_straight = $gate_text
  else
    let out_swapped = $out_text
    let gate_swapped = $gate_text
  end

  * ---------------------------------------------------------------- trip search
  * 32 mV wide in 8 steps (0.125 mV), around the trip that the operating point
  * gives. The comparator's own offset moves the trip about 1 mV from there, and
  * a trip at the window's edge fails the row below.
  let half_window = 0.016
  let low = $start_text - half_window
  let high = $start_text + half_window
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alter vtrip dc = $&middle
    tran 200p 10.5n
    let dec_end = v(dec)[length(v(dec)) - 1]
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
  let trip = (low + high) / 2
  if abs(trip - $start_text) > half_window - 0.0005
    let railed = 1
  end
  if pass = 0
    let trip_straight = trip
  else
    let trip_swapped = trip
  end
  let pass = pass + 1
end

* ---------------------------------------------------------------- figures
let gmr = (out_straight - out_swapped) / (gate_straight - gate_swapped)
let offset = -1000 * (trip_straight + trip_swapped) / (2 * gmr)

* a trip outside the search window gives an offset that no row can pass
if railed > 0
  let offset = 1000
end
alter vrep_en dc = 0
alter vswap dc = 0
echo "offset_mv = $&offset"
echo "offset_gmr = $&gmr"
.endc
.end
