* ------------------------------------------------------------------------------
* toluma.spice  -  TOLUMA receive front-end top level
* ------------------------------------------------------------------------------
* Lg and Ld stand outside the drawn core as lumped Q = 8 models at 4 GHz.

.param lg_value = 2.0n
.param ld_value = 2.0n
.param q_inductor = 8
.param f_q = 4e9

* ------------------------------------------------------------------ receive chain
* The LNA output is a port here, for the two-port benches.
.subckt rx_chain rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half
+ rep_en swap cmp_clk dec lna_out vdd vss

* input and load inductors
lg      rf_in     lg_series  {lg_value}
rlg     lg_series rf_g       {2 * 3.14159265 * f_q * lg_value / q_inductor}
ld      vdd       ld_series  {ld_value}
rld     ld_series ld         {2 * 3.14159265 * f_q * ld_value / q_inductor}

* LNA with trim DAC and replica
xcore   rf_g ld lna_out code0 code1 code2 code3 half rep_en swap itrim istring
+       rep_p rep_n ref_p ref_n lna_gate rep_gp rep_gn vdd vss vdd vss lna_core
xcmp    rep_p rep_n ref_p ref_n cmp_clk dec vdd vss comparator

* mixer, IF followers and LO buffer
xmix    lna_out lo_p lo_n mix_p mix_n imix vdd vss mixer
xifb    mix_p mix_n if_p if_n iif vdd vss if_buffer
xlob    lo_in_p lo_in_n lo_p lo_n ilo vdd vss lo_buffer

* references
xbias   itrim istring imix iif ilo vdd vss bias_gen

.ends rx_chain

* ------------------------------------------------------------------ top level
.subckt toluma rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half
+ rep_en swap cmp_clk dec vdd vss
xchain  rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half
+       rep_en swap cmp_clk dec lna_out vdd vss rx_chain
.ends toluma
