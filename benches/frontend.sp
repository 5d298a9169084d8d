* TOLUMA front-end: gm_cal calibrates through d_cosim, then the chain receives
* ------------------------------------------------------------------------------
* frontend.sp  -  whole front-end, calibration then reception
* ------------------------------------------------------------------------------
.include $ROOT/spice/toluma.spice

* timing
.param t_reset   = 45n
.param t_start   = 105n
.param t_rf      = 2.70u
.param t_window  = 10n
.param t_stop    = {t_rf + 2 * t_window}
.param t_max     = 1n

* The LO's 40 ps edges bound the steps while receiving, so the 1 ns maximum
* step lengthens only the quiet ones of calibration and the wait.

* the same times for the control section; the receive window t_rx to t_stop is
* also the DFT window, which the deck hands to its post script
.csparam t_start = {t_start}
.csparam t_rf    = {t_rf}
.csparam t_rx    = {t_rf + t_window}
.csparam t_stop  = {t_stop}
.csparam t_max   = {t_max}

* RF port: 4.0 GHz at -40 dBm available from 50 ohm
.param f_rf      = 4e9
.param a_rf      = {sqrt(8 * 50 * 1e-7)}
.param f_lo      = 3.5e9
.param t_edge_lo = 40p

* ------------------------------------------------------------------ device
xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec vdd 0 toluma

vdd      vdd     0       {vdd}

* RF source, silent until t_rf
vrf      rf_src  0       sin(0 {a_rf} {f_rf} {t_rf})
rrf      rf_src  rf_in   50

* LO, 600 mV peak-to-peak differential, each side idle at its low level
vlop     lo_src_p 0      pulse(0 0.3 {t_rf} {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
vlon     lo_src_n 0      pulse(0 0.3 {t_rf + 0.5 / f_lo} {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
rlop     lo_src_p lo_in_p 50
rlon     lo_src_n lo_in_n 50

* IF load: 1 kohm in parallel with 0.5 pF, differential
rif      if_p    if_n    1k
cif      if_p    if_n    0.5p

* ------------------------------------------------------------------ logic
* 50 MHz clock, reset and start through 50 ohm with 100 ps edges
* The clock's high time is 0.37 ps longer than 9.9 ns, so that its falling edge
* lies a whole number of maximum steps neither after its rising edge nor before
* the next. Where it did, ngspice's steps summed to a point a few hundred ulps
* short of the corner, the forced step of about 1e-21 s there never converged,
* and the run stopped with a time step too small at 10 ps and 5 ps.
.param t_skew    = 0.37p
vclk     clk_src 0       pulse(0 {vdd} 10n 100p 100p {9.9n + t_skew} 20n)
vrst     rst_src 0       pwl(0 0 {t_reset} 0 {t_reset + 100p} {vdd})
vstart   start_src 0     pwl(0 0 {t_start} 0 {t_start + 100p} {vdd})
rclk     clk_src clk     50
rrst     rst_src rst_n   50
rstart   start_src start 50

aadc  [clk rst_n start dec] [clk_d rst_d start_d dec_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p

acal  [clk_d rst_d start_d dec_d]
+     [code0_d code1_d code2_d code3_d half_d cmp_clk_d rep_en_d swap_d done_d sat_d] gm_cal
.model gm_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gm_cal.vvp"] delay=100p

adac  [code0_d code1_d code2_d code3_d half_d cmp_clk_d rep_en_d swap_d done_d sat_d]
+     [code0_o code1_o code2_o code3_o half_o cmp_clk_o rep_en_o swap_o done sat] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* logic outputs reach the cells through 50 ohm
rcode0   code0_o   code0   50
rcode1   code1_o   code1   50
rcode2   code2_o   code2   50
rcode3   code3_o   code3   50
rhalf    half_o    half    50
rcmp     cmp_clk_o cmp_clk 50
rrep     rep_en_o  rep_en  50
rswap    swap_o    swap    50

.control
set num_threads=1
save v(if_p) v(if_n) v(rf_in) v(vdd) i(vdd) v(done) v(sat) v(cmp_clk) v(dec)
+    v(code0) v(code1) v(code2) v(code3) v(half) v(xdut.lna_out) v(xdut.xchain.lo_p)
+    v(xdut.xchain.lna_gate) v(xdut.xchain.rep_p) v(xdut.xchain.rep_n)
+    v(xdut.xchain.rep_gp) v(xdut.xchain.rep_gn)
tran 5p $&t_stop 0 $&t_max

* calibration result
meas tran t_done when v(done) = 0.9 rise = 1
meas tran t_a    when v(cmp_clk) = 0.9 rise = 4
meas tran t_af   when v(cmp_clk) = 0.9 fall = 4
meas tran t_b    when v(cmp_clk) = 0.9 rise = 8
meas tran t_bf   when v(cmp_clk) = 0.9 fall = 8
let vsup = v(vdd)[0]
let trial_a = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)) / vsup
let decided = v(dec) / vsup
meas tran trial_a_at find trial_a at = t_a
meas tran dec_a_at   find decided at = t_af
meas tran trial_b_at find trial_a at = t_b
meas tran dec_b_at   find decided at = t_bf
let code_a = floor(trial_a_at + 0.5) - (dec_a_at gt 0.5)
let code_b = floor(trial_b_at + 0.5) - (dec_b_at lt 0.5)
meas tran done_end find v(done) at = $&t_rx
meas tran sat_end  find v(sat)  at = $&t_rx
let done_flag = done_end gt (vsup / 2)
let sat_flag  = sat_end gt (vsup / 2)
let settle_ns = (t_rf - t_done) * 1e9

* replica gm.R at the held word, from a line through the eight decisions
let gmr_now = (v(xdut.xchain.rep_p) - v(xdut.xchain.rep_n))
+    / (v(xdut.xchain.rep_gp) - v(xdut.xchain.rep_gn))
let fit_n = 0
let fit_x = 0
let fit_y = 0
let fit_xx = 0
let fit_xy = 0
foreach edge 1 2 3 4 5 6 7 8
  meas tran t_edge when v(cmp_clk) = 0.9 fall = $edge
  let t_probe = t_edge - 1n
  meas tran code_probe find trial_a at = t_probe
  meas tran gmr_probe find gmr_now at = t_probe
  let fit_n = fit_n + 1
  let fit_x = fit_x + code_probe
  let fit_y = fit_y + gmr_probe
  let fit_xx = fit_xx + code_probe * code_probe
  let fit_xy = fit_xy + code_probe * gmr_probe
end
let fit_slope = (fit_n * fit_xy - fit_x * fit_y) / (fit_n * fit_xx - fit_x * fit_x)
let fit_offset = (fit_y - fit_slope * fit_x) / fit_n
* held word as gm_cal drives it, read from the lines at the start of reception
let word_lines = (2 * trial_a + v(half) / vsup)
meas tran held_word find word_lines at = $&t_rf
let held_word = floor(held_word + 0.5)
let held_expected = code_a + code_b + 1
let held_word_error = abs(held_word - held_expected)
let held_codes = held_word / 2
let gmr_held = fit_offset + fit_slope * held_codes
let gmr_held_error = 100 * abs(gmr_held - 2) / 2

* supply power over both windows
let p_supply = -v(vdd) * i(vdd)
meas tran p_cal avg p_supply from = $&t_start to = $&t_done
meas tran p_rx  avg p_supply from = $&t_rx to = $&t_stop

* receive checks
meas tran lna_drain avg v(xdut.lna_out) from = $&t_rx to = $&t_stop
meas tran drain_max max v(xdut.lna_out) from = $&t_rx to = $&t_stop
meas tran drain_min min v(xdut.lna_out) from = $&t_rx to = $&t_stop
meas tran lo_max max v(xdut.xchain.lo_p) from = $&t_rx to = $&t_stop
meas tran lo_min min v(xdut.xchain.lo_p) from = $&t_rx to = $&t_stop
meas tran vg_done find v(xdut.xchain.lna_gate) at = $&t_done
meas tran vg_rf   find v(xdut.xchain.lna_gate) at = $&t_rf

let power_cal_mw = p_cal * 1e3
let power_rx_mw = p_rx * 1e3
let lo_swing = lo_max - lo_min
echo "power_mw = $&power_cal_mw"
echo "power_mw = $&power_rx_mw"
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "sat = $&sat_flag"
echo "done = $&done_flag"
echo "settle_ns = $&settle_ns"
echo "held_word = $&held_word"
echo "held_expected = $&held_expected"
echo "held_word_error = $&held_word_error"
echo "gmr_held_error_pct = $&gmr_held_error"
echo "lna_drain_v = $&lna_drain"
let drain_swing = (drain_max - drain_min) / 2
echo "lna_swing_v = $&drain_swing"
echo "lo_swing_v = $&lo_swing"
echo "gate_at_done_v = $&vg_done"
echo "gate_at_rf_v = $&vg_rf"

* IF and RF, and the DFT window, for the post script
let if_diff = v(if_p) - v(if_n)
let rf_port = v(rf_in)
wrdata frontend_if.dat if_diff rf_port
let window_start_ns = 1e9 * t_rx
let window_stop_ns = 1e9 * t_stop
echo "window_start_ns = $&window_start_ns" > frontend_window.txt
echo "window_stop_ns = $&window_stop_ns" >> frontend_window.txt
.endc
.end
