* TOLUMA LNA S-parameters after calibration, mixer load present
* ------------------------------------------------------------------------------
* sparams.sp  -  S11, K and delta of the calibrated LNA
* ------------------------------------------------------------------------------
* ngspice's own figures go to sparams_ngspice.txt, which the post script checks
* against scikit-rf's reading of the Touchstone files.
* ------------------------------------------------------------------------------
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec lna_out vdd 0 rx_chain

vdd      vdd      0        {vdd}

* port 1 at the RF input, port 2 at the LNA output behind a DC block
vport1   rf_in    0        dc 0 ac 1 portnum 1 z0 50
vport2   port2    0        dc 0 ac 1 portnum 2 z0 50
cblock   port2    lna_out  100p

* LO idle, IF loaded
rlop     lo_in_p  0        50
rlon     lo_in_n  0        50
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p

.include $ROOT/benches/gm_search.inc

.control
set num_threads=1

* one port: the LNA output sees only the mixer
alter cblock = 1e-21
sp lin 69 3.1e9 4.8e9
let s11_db = db(S_1_1)
meas sp s11_max_db max s11_db from = 3.1e9 to = 4.8e9
print s11_max_db > sparams_ngspice.txt
let Rbase = 50
wrs2p sparams_one_port.s2p
destroy all

* two ports for stability
alter cblock = 100p
sp lin 400 0.1e9 20e9
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let rollett = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1)))
let delta_mag = mag(delta)
meas sp k_min min rollett from = 0.1e9 to = 20e9
meas sp delta_max max delta_mag from = 0.1e9 to = 20e9
print k_min >> sparams_ngspice.txt
print delta_max >> sparams_ngspice.txt
let Rbase = 50
wrs2p sparams_two_port.s2p
.endc
.end
