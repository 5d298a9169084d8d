* TOLUMA bias_gen start-up from supply ramps and from the zero state
* ------------------------------------------------------------------------------
* startup.sp  -  bias_gen reference current after start-up
* ------------------------------------------------------------------------------

xbias i_trim i_string i_mix i_if i_lo vdd 0 bias_gen

* ---------------------------------------------------------------- supply
* The ramp shape is altered between runs, so the supply is vdd times a unit source.
vramp ramp 0 pwl(0 0 1u 1)
esupply vdd 0 ramp 0 {vdd}

* ---------------------------------------------------------------- receiver diodes
vtrim    i_trim   trim_load 0
vlo      i_lo     lo_load   0
.include $ROOT/benches/receivers.inc
xdtrim   trim_load trim_receiver
xdlo     lo_load   lo_receiver
xdstring i_string  string_receiver
xdmix    i_mix     mixer_receiver
xdif     i_if      if_receiver

* ---------------------------------------------------------------- initial state
* The nodeset values lead the operating point at full supply into the on-state
* whatever the start-up does, and the .ic values start the uic run in the zero
* state (nb = 0, pb = vdd).
.nodeset v(xbias.nb) = 0.7 v(xbias.pb) = {vdd - 0.9}
.ic v(xbias.nb) = 0 v(xbias.pb) = {vdd}

.control
set num_threads=1
save i(vtrim) i(vlo) v(xbias.st)

* ---------------------------------------------------------------- forced on-state
alter @vramp[pwl] = [ 0 1 20u 1 ]
op
let iref_on_a = i(vtrim)
set iref_on = "$&iref_on_a"
let iref_ua = 1e6 * iref_on_a
let startup_node_v = v(xbias.st)
print iref_ua startup_node_v

* ---------------------------------------------------------------- zero state
tran 20n 10u uic
meas tran iref_zero_a find i(vtrim)    at=10u
meas tran st_zero     find v(xbias.st) at=10u
let iref_ratio = iref_zero_a / $iref_on
let startup_node_v = st_zero
let iref_zero_ua = 1e6 * iref_zero_a
print iref_ratio startup_node_v iref_zero_ua

* ---------------------------------------------------------------- ramps from 0 V
alter @vramp[pwl] = [ 0 0 1u 1 20u 1 ]
tran 10n 11u
meas tran iref_fast_a find i(vtrim)    at=11u
meas tran st_fast     find v(xbias.st) at=11u
let iref_ratio = iref_fast_a / $iref_on
let startup_node_v = st_fast
let iref_fast_ua = 1e6 * iref_fast_a
print iref_ratio startup_node_v iref_fast_ua

alter @vramp[pwl] = [ 0 0 100u 1 200u 1 ]
tran 100n 110u
meas tran iref_slow_a find i(vtrim)    at=110u
meas tran st_slow     find v(xbias.st) at=110u
let iref_ratio = iref_slow_a / $iref_on
let startup_node_v = st_slow
let iref_slow_ua = 1e6 * iref_slow_a
print iref_ratio startup_node_v iref_slow_ua
.endc

.end
