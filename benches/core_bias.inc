* ------------------------------------------------------------------------------
* core_bias.inc  -  lna_core with bias_gen and the blocks' reference loads
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}

xcore    rf_g ld lna_out code0 code1 code2 code3 half rep_en swap itrim istring
+        rep_p rep_n ref_p ref_n vbleed vsb vdd 0 lna_core
xbias    itrim istring imix iif ilo vdd 0 bias_gen

* LNA drain on its load resistor and inductor, RF input idle; M1's current is
* i(vsense_ld) + i(vsense_bleed) and its mirror's is i(vsense_mb)
vsense_ld    vdd    ld_feed  0
vsense_bleed vdd    vbleed   0
vsense_mb    vsb    0        0
rload    ld_feed  ld       3
rrf      rf_g     0        50

* the references of the mixer, IF buffer and LO buffer end in copies of their diodes
.include $ROOT/benches/receivers.inc
xdmix    imix     mixer_receiver
xdif     iif      if_receiver
xdlo     ilo      lo_receiver
