* TOLUMA input 1 dB compression at 4.0 GHz, whole circuit after calibration
* ------------------------------------------------------------------------------
* compression.sp  -  IF tone against available input power
* ------------------------------------------------------------------------------
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

.include $ROOT/benches/receive_ports.inc

* RF and LO idle during the search, so its decisions take long steps
.control
let lo_half = 0.5 / f_lo
let lo_high = lo_half - t_edge_lo
let lo_period = 1 / f_lo
alter @vrf[sin] = [ 0 0 4e9 0 ]
alter @vlop[pulse] = [ 0 0 0 $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]
alter @vlon[pulse] = [ 0 0 $&lo_half $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]
.endc

.include $ROOT/benches/gm_search.inc

.control
set num_threads=1

* LO back on, as written above
alter @vlop[pulse] = [ 0 0.3 0 $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]
alter @vlon[pulse] = [ 0 0.3 $&lo_half $&t_edge_lo $&t_edge_lo $&lo_high $&lo_period ]

* available power -40 to -13 dBm, named in each file; -40 dBm sets the line
let power_count = 0
foreach power -40 -28 -24 -20 -16 -13
  let power_count = power_count + 1
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alter @vrf[sin] = [ 0 $&amplitude 4e9 0 ]
  tran 2p 20n 0 10p
  let if_diff = v(if_p) - v(if_n)
  set name = compression_$power
  wrdata $name if_diff
  destroy all
end
echo "power_count = $&power_count" > power_count.txt
.endc
.end
