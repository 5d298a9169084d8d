* ------------------------------------------------------------------------------
* model_chain.cir  -  whole circuit at one word, for the model's comparison
* ------------------------------------------------------------------------------
* The deck that includes this sets word_code and word_half, the word that the
* model's own calibration holds. S11 and the LNA's noise at that word, then two
* transients from a settled operating point: -40 dBm for the conversion gain,
* and probe_dbm, past every corner's 1 dB compression point, for the
* compression law.
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

.include $ROOT/benches/receive_ports.inc

.param probe_dbm = -18
.csparam word_code = {word_code}
.csparam word_half = {word_half}
.csparam probe_dbm = {probe_dbm}

.control
set num_threads=1

op
let supply = v(vdd)
set supply_text = "$&supply"
destroy all
foreach bit 0 1 2 3
  let level = (floor(word_code / 2^$bit) % 2) * $supply_text
  alter vcode$bit dc = $&level
end
let level = word_half * $supply_text
alter vhalf dc = $&level

* match and LNA noise at the word, LO idle
ac lin 18 3.1e9 4.8e9
let s11 = (v(rf_in) / (-i(vrf)) - 50) / (v(rf_in) / (-i(vrf)) + 50)
let s11_db = db(s11)
meas ac s11_max_db max s11_db from = 3.1e9 to = 4.8e9
echo "s11_max_db = $&s11_max_db"
echo "probe_dbm = $&probe_dbm"
destroy all
noise v(xdut.lna_out) vrf lin 18 3.1e9 4.8e9
setplot noise1
wrdata model_chain_noise inoise_spectrum
setplot const
destroy all

* a 10 ns run whose last 4 ns hold whole periods of 0.5, 3.5, 4 and 7.5 GHz
foreach power -40 $&probe_dbm
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alter @vrf[sin] = [ 0 $&amplitude 4e9 0 ]
  tran 2p 10n 0 10p
  let if_diff = v(if_p) - v(if_n)
  wrdata model_chain_$power if_diff v(rf_in) v(xdut.lna_out)
  destroy all
end
.endc
