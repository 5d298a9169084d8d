* ------------------------------------------------------------------------------
* gm_search.inc  -  both gm.R searches with the transistor comparator
* ------------------------------------------------------------------------------
* The deck supplies DC sources vcode0..vcode3, vhalf, vrep_en and vswap, a pulse
* source vcmp_clk whose first rising edge falls at 1 ns, and the comparator
* output node dec. Each decision is one short transient from a fresh operating
* point, so the replica starts settled and only the comparator moves.

.control
set num_threads=1

* Every decision solves a fresh operating point. ngspice's own order stands:
* Newton, then gmin stepping, then source stepping. Source stepping alone failed
* in a few samples of the extracted core.

* search state lives in the const plot, which every later plot can read
setplot const
let search_vdd = 0
let code_a = 0
let code_b = 0
let sat = 0
let pass = 0
let trial = 8
let weight = 8
let above = 0

op
let search_vdd_now = v(vdd)
set search_vdd_text = "$&search_vdd_now"
setplot const
let search_vdd = $search_vdd_text
destroy all
alter vrep_en dc = $search_vdd_text
alter vhalf dc = 0

* two searches, the second with the replica swapped and dec inverted
while pass < 2
  let level = pass * search_vdd
  alter vswap dc = $&level
  let trial = 8
  let weight = 8
  while weight >= 1
    foreach bit 0 1 2 3
      let level = (floor(trial / 2^$bit) % 2) * search_vdd
      alter vcode$bit dc = $&level
    end
    tran 200p 10.5n
    let dec_end = v(dec)[length(v(dec)) - 1]
    set decision = 0
    if dec_end > search_vdd / 2
      set decision = 1
    end
    setplot const
    destroy all
    let above = abs($decision - pass)
    if above > 0
      let trial = trial - weight
    end
    let weight = weight / 2
    if weight >= 1
      let trial = trial + weight
    end
  end
  if pass = 0
    let code_a = trial
  else
    let code_b = trial
  end
  if (trial = 0 & above > 0) | (trial = 15 & above = 0)
    let sat = 1
  end
  let pass = pass + 1
end

* held word in half-LSB steps, replica off
let held = code_a + code_b + 1
let held_code = floor(held / 2)
foreach bit 0 1 2 3
  let level = (floor(held_code / 2^$bit) % 2) * search_vdd
  alter vcode$bit dc = $&level
end
let level = (held % 2) * search_vdd
alter vhalf dc = $&level
alter vswap dc = 0
alter vrep_en dc = 0
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "sat = $&sat"
.endc
