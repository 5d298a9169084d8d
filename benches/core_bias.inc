* ------------------------------------------------------------------------------
* core_bias.inc  -  lna_core with bias_gen and the blocks' reference loads
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}

xcore    rf_g ld lna_out code0 code1 code2 code3 half rep_en swap itrim istring
+        rep_p rep_n ref_p ref_n vdd 0 lna_core
xbias    itrim istring imix iif ilo vdd 0 bias_gen

* LNA drain on its load resistor and inductor, RF input idle
rload    vdd      ld       3
rrf      rf_g     0        50

* the other references end in diodes as in their blocks
xdmix    imix imix 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdif     iif iif 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdlo     ilo ilo 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
