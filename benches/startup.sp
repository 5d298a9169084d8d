* TOLUMA bias_gen start-up from a supply ramp
* ------------------------------------------------------------------------------
* startup.sp  -  bias_gen reference current after supply ramps
* ------------------------------------------------------------------------------

xbias i_trim i_string i_mix i_if i_lo vdd 0 bias_gen

* ---------------------------------------------------------------- supply
* The ramp shape is altered between runs, so the supply is vdd times a unit source.
vramp ramp 0 pwl(0 0 1u 1)
esupply vdd 0 ramp 0 {vdd}

* ---------------------------------------------------------------- receiver diodes
vtrim    i_trim   trim_load 0
vlo      i_lo     lo_load   0
.include $ROOT/benches/ref_diode.inc
xdtrim   trim_load ref_diode
xdlo     lo_load   ref_diode
xdstring i_string  ref_diode
xdmix    i_mix     ref_diode
xdif     i_if      ref_diode

.control
set num_threads=1
save i(vtrim) i(vlo)

* ---------------------------------------------------------------- on-state
* Operating point at full supply, then a short transient
alter @vramp[pwl] = [ 0 1 20u 1 ]
tran 20n 10u
meas tran iref_on_a find i(vtrim) at=10u
meas tran ilo_on_a  find i(vlo)   at=10u
set iref_on = "$&iref_on_a"

* ---------------------------------------------------------------- 1 us ramp
alter @vramp[pwl] = [ 0 0 1u 1 20u 1 ]
tran 10n 11u
meas tran iref_fast_a find i(vtrim) at=11u
meas tran ilo_fast_a  find i(vlo)   at=11u
let iref_ratio = iref_fast_a / $iref_on
print iref_ratio
let iref_fast_ua = 1e6 * iref_fast_a
let ilo_fast_ua = 1e6 * ilo_fast_a
print iref_fast_ua ilo_fast_ua

* ---------------------------------------------------------------- 100 us ramp
alter @vramp[pwl] = [ 0 0 100u 1 200u 1 ]
tran 100n 110u
meas tran iref_slow_a find i(vtrim) at=110u
meas tran ilo_slow_a  find i(vlo)   at=110u
let iref_ratio = iref_slow_a / $iref_on
print iref_ratio
let iref_slow_ua = 1e6 * iref_slow_a
let ilo_slow_ua = 1e6 * ilo_slow_a
let iref_on_ua = 1e6 * $iref_on
print iref_slow_ua ilo_slow_ua iref_on_ua
.endc

.end
