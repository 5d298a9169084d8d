* ------------------------------------------------------------------------------
* receive_ports.inc  -  whole circuit with its RF, LO and IF ports
* ------------------------------------------------------------------------------
.param f_rf      = 4e9
.param f_lo      = 3.5e9
.param t_edge_lo = 40p
.csparam f_lo      = {f_lo}
.csparam t_edge_lo = {t_edge_lo}

xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec vdd 0 toluma

vdd      vdd      0        {vdd}

* RF from 50 ohm, its amplitude set by the deck; the resistor is noiseless
* for .noise, as in the noise bench
vrf      rf_src   0        dc 0 ac 1 sin(0 1m {f_rf})
rrf      rf_src   rf_in    50 noisy=0

* LO, 600 mV peak-to-peak differential
vlop     lo_src_p 0        pulse(0 0.3 0 {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
vlon     lo_src_n 0        pulse(0 0.3 {0.5 / f_lo} {t_edge_lo} {t_edge_lo} {0.5 / f_lo - t_edge_lo} {1 / f_lo})
rlop     lo_src_p lo_in_p  50
rlon     lo_src_n lo_in_n  50

* IF load
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p
