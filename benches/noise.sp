* TOLUMA LNA noise figure after calibration, mixer load present
* ------------------------------------------------------------------------------
* noise.sp  -  noise figure at the LNA output from .noise
* ------------------------------------------------------------------------------
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec lna_out vdd 0 rx_chain

vdd      vdd      0        {vdd}

* the source resistor is noiseless, the post script adds 4kT0R at 290 K
vrf      rf_src   0        dc 0 ac 1
rsource  rf_src   rf_in    50 noisy=0

* LO idle, IF loaded
rlop     lo_in_p  0        50
rlon     lo_in_n  0        50
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p

.include $ROOT/benches/gm_search.inc

.control
set num_threads=1
noise v(lna_out) vrf lin 69 3.1e9 4.8e9
setplot noise1
wrdata noise_input.dat inoise_spectrum
.endc
.end
