* ------------------------------------------------------------------------------
* control_lines.inc  -  static control lines and comparator clock for searches
* ------------------------------------------------------------------------------
vcode0    code0_s   0  0
vcode1    code1_s   0  0
vcode2    code2_s   0  0
vcode3    code3_s   0  0
vhalf     half_s    0  0
vrep_en   rep_en_s  0  0
vswap     swap_s    0  0
vcmp_clk  cmp_clk_s 0  pulse(0 {vdd} 1n 100p 100p 9.9n 40n)

rcode0    code0_s   code0    50
rcode1    code1_s   code1    50
rcode2    code2_s   code2    50
rcode3    code3_s   code3    50
rhalf     half_s    half     50
rrep_en   rep_en_s  rep_en   50
rswap     swap_s    swap     50
rcmp_clk  cmp_clk_s cmp_clk  50
