* TOLUMA replica headroom at the calibrated word, replica on
* ------------------------------------------------------------------------------
* headroom.sp  -  Vds - Vdsat of the replica tail and string devices
* ------------------------------------------------------------------------------
.include $ROOT/benches/calibration.cir
.include $ROOT/benches/gm_search.inc

.control
set num_threads=1
alter vrep_en dc = $&search_vdd
op
let tail_margin_v = @m.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let gate_sink_margin_v = @m.xcore.xrep.xmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xrep.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
let k_sink_margin_v = @m.xcore.xrep.xmsk.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xrep.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
let topup_margin_v = abs(@m.xcore.xrep.xmpsg.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xrep.xmpsg.msky130_fd_pr__pfet_01v8[vdsat])
let rep_cm_v = (v(rep_p) + v(rep_n)) / 2
let ref_cm_v = (v(ref_p) + v(ref_n)) / 2
print tail_margin_v gate_sink_margin_v k_sink_margin_v topup_margin_v rep_cm_v ref_cm_v
.endc
.end
