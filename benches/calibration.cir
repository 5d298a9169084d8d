* ------------------------------------------------------------------------------
* calibration.cir  -  lna_core, comparator and references for the gm.R search
* ------------------------------------------------------------------------------
.include $ROOT/benches/control_lines.inc
.include $ROOT/benches/core_bias.inc

xcmp     rep_p rep_n ref_p ref_n cmp_clk dec vdd 0 comparator
