lna_core mirror ratio of M1 to MB at codes 0, 8 and 15
* ------------------------------------------------------------------------------
* lna_mirror.sp  -  LNA bias mirror ratio from port currents
* ------------------------------------------------------------------------------
* M1 draws i(vld) + i(vbl) and MB draws i(vmb); M1 has five times MB's fingers.
* The references of bias_gen are bench sources here: 2.65 uA a unit of the
* DAC's 26-unit input diode, and 53 uA into the string.

vdd      vdd      0        {vdd}
vlow     low      0        0
vhigh    high     0        {vdd}

* ---------------------------------------------------------------- code 0
xcore0   rf0 ld0 out0 low low low low low low low trim0 string0
+        rp0 rn0 fp0 fn0 gt0 gp0 gn0 bl0 sb0 vdd 0 lna_core
itrim0   vdd      trim0    68.9u
istring0 vdd      string0  53u
vld0     vdd      feed0    0
rld0     feed0    ld0      3
vbl0     vdd      bl0      0
vmb0     sb0      0        0
rrf0     rf0      0        50

* ---------------------------------------------------------------- code 8
xcore8   rf8 ld8 out8 low low low high low low low trim8 string8
+        rp8 rn8 fp8 fn8 gt8 gp8 gn8 bl8 sb8 vdd 0 lna_core
itrim8   vdd      trim8    68.9u
istring8 vdd      string8  53u
vld8     vdd      feed8    0
rld8     feed8    ld8      3
vbl8     vdd      bl8      0
vmb8     sb8      0        0
rrf8     rf8      0        50

* ---------------------------------------------------------------- code 15
xcore15  rf15 ld15 out15 high high high high low low low trim15 string15
+        rp15 rn15 fp15 fn15 gt15 gp15 gn15 bl15 sb15 vdd 0 lna_core
itrim15  vdd      trim15   68.9u
istring15 vdd     string15 53u
vld15    vdd      feed15   0
rld15    feed15   ld15     3
vbl15    vdd      bl15     0
vmb15    sb15     0        0
rrf15    rf15     0        50

.control
set num_threads=1
op
let ratio0 = (i(vld0) + i(vbl0)) / i(vmb0)
let ratio8 = (i(vld8) + i(vbl8)) / i(vmb8)
let ratio15 = (i(vld15) + i(vbl15)) / i(vmb15)
echo "ratio at codes 0, 8, 15: $&ratio0 $&ratio8 $&ratio15"
let e0 = abs(ratio0 / 5 - 1)
let e8 = abs(ratio8 / 5 - 1)
let e15 = abs(ratio15 / 5 - 1)
let mirror_error_pct = 100 * max(max(e0, e8), e15)
print mirror_error_pct
.endc
.end
