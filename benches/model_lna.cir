* ------------------------------------------------------------------------------
* model_lna.cir  -  LNA two-port, noise and replica gm.R at sampled codes
* ------------------------------------------------------------------------------
* The receive chain with static control lines and the LO idle. At each sampled
* code the deck writes the gate and output voltages and the input current from
* 3.1 to 4.8 GHz for two excitations (1 V behind 50 ohm at rf_in, then 1 A into
* lna_out), from which model_params.py solves the LNA's two-port between gate
* and output, and the input-referred noise density. It prints the replica's
* outputs and gate drive in both swap states.
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

.param f_rf = 4e9
.csparam f_rf = {f_rf}
.csparam lg_value = {lg_value}
.csparam ld_value = {ld_value}
.csparam q_inductor = {q_inductor}
.csparam f_q = {f_q}

xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec lna_out vdd 0 rx_chain

vdd      vdd      0        {vdd}

* source noiseless, as in the noise bench
vrf      rf_src   0        dc 0 ac 1
rsource  rf_src   rf_in    50 noisy=0
iout     0        lna_out  dc 0 ac 0

* LO idle, IF loaded
rlop     lo_in_p  0        50
rlon     lo_in_n  0        50
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p

.control
set num_threads=1

op
let supply = v(vdd)
set supply_text = "$&supply"
echo "vdd = $supply_text"
echo "f_rf = $&f_rf"
echo "lg = $&lg_value"
echo "ld = $&ld_value"
let r_inductor = 2 * 3.14159265 * f_q * lg_value / q_inductor
echo "rlg = $&r_inductor"
let r_inductor = 2 * 3.14159265 * f_q * ld_value / q_inductor
echo "rld = $&r_inductor"
destroy all

foreach code 0 4 8 12 15
  foreach bit 0 1 2 3
    let level = (floor($code / 2^$bit) % 2) * $supply_text
    alter vcode$bit dc = $&level
  end

  * replica in both swap states
  alter vrep_en dc = $supply_text
  alter vswap dc = 0
  op
  let out_plus = v(xdut.rep_p) - v(xdut.rep_n)
  let gate_plus = v(xdut.rep_gp) - v(xdut.rep_gn)
  echo "rep_out_plus_{$code} = $&out_plus"
  echo "rep_gate_plus_{$code} = $&gate_plus"
  destroy all
  alter vswap dc = $supply_text
  op
  let out_minus = v(xdut.rep_p) - v(xdut.rep_n)
  let gate_minus = v(xdut.rep_gp) - v(xdut.rep_gn)
  echo "rep_out_minus_{$code} = $&out_minus"
  echo "rep_gate_minus_{$code} = $&gate_minus"
  destroy all
  alter vswap dc = 0
  alter vrep_en dc = 0

  * receiving, both excitations over the band
  alter vrf ac = 1
  alter iout ac = 0
  ac lin 18 3.1e9 4.8e9
  let vin_re = real(v(rf_in))
  let vin_im = imag(v(rf_in))
  let iin_re = real(-i(vrf))
  let iin_im = imag(-i(vrf))
  let vrfg_re = real(v(xdut.rf_g))
  let vrfg_im = imag(v(xdut.rf_g))
  let vg_re = real(v(xdut.lna_gate))
  let vg_im = imag(v(xdut.lna_gate))
  let vo_re = real(v(lna_out))
  let vo_im = imag(v(lna_out))
  wrdata model_source_$code vin_re vin_im iin_re iin_im vrfg_re vrfg_im vg_re vg_im vo_re vo_im
  destroy all

  alter vrf ac = 0
  alter iout ac = 1
  ac lin 18 3.1e9 4.8e9
  let iin_re = real(-i(vrf))
  let iin_im = imag(-i(vrf))
  let vg_re = real(v(xdut.lna_gate))
  let vg_im = imag(v(xdut.lna_gate))
  let vo_re = real(v(lna_out))
  let vo_im = imag(v(lna_out))
  wrdata model_output_$code iin_re iin_im vg_re vg_im vo_re vo_im
  destroy all
  alter vrf ac = 1
  alter iout ac = 0

  noise v(lna_out) vrf lin 18 3.1e9 4.8e9
  setplot noise1
  wrdata model_noise_$code inoise_spectrum
  setplot const
  destroy all
end
.endc
