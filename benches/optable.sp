* TOLUMA operating points at code 8 with the replica on, LO idle
* ------------------------------------------------------------------------------
* optable.sp  -  operating-point table of the main devices
* ------------------------------------------------------------------------------
.include $ROOT/spice/toluma.spice
.include $ROOT/benches/control_lines.inc

xdut rf_in lo_in_p lo_in_n if_p if_n code0 code1 code2 code3 half rep_en swap
+    cmp_clk dec lna_out vdd 0 rx_chain

vdd      vdd      0        {vdd}
rrf      rf_in    0        50
rlop     lo_in_p  0        50
rlon     lo_in_n  0        50
rif      if_p     if_n     1k
cif      if_p     if_n     0.5p

.control
set num_threads=1
alter vcode3 dc = 1.8
alter vrep_en dc = 1.8
op
let supply_ma = -i(vdd) * 1e3
print supply_ma

* LNA device M1
let m1_id_ma = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let m1_gm_ms = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m1_gm_id = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let m1_vds_vdsat = @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
print m1_id_ma m1_gm_ms m1_gm_id m1_vds_vdsat

* replica device on rep_p
let rep_p_id_ma = @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[id] * 1e3
let rep_p_gm_ms = @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[gm] * 1e3
let rep_p_gm_id = @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[id]
let rep_p_vds_vdsat = @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrep.xmrp.msky130_fd_pr__nfet_01v8[vdsat]
print rep_p_id_ma rep_p_gm_ms rep_p_gm_id rep_p_vds_vdsat

* replica device on rep_n
let rep_n_id_ma = @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[id] * 1e3
let rep_n_gm_ms = @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[gm] * 1e3
let rep_n_gm_id = @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[id]
let rep_n_vds_vdsat = @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrep.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
print rep_n_id_ma rep_n_gm_ms rep_n_gm_id rep_n_vds_vdsat

* replica tail
let rep_tail_id_ma = @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[id] * 1e3
let rep_tail_gm_ms = @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[gm] * 1e3
let rep_tail_gm_id = @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[id]
let rep_tail_vds_vdsat = @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xrep.xmt.msky130_fd_pr__nfet_01v8[vdsat]
print rep_tail_id_ma rep_tail_gm_ms rep_tail_gm_id rep_tail_vds_vdsat

* mixer gm device
let mix_gm_id_ma = @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[id] * 1e3
let mix_gm_gm_ms = @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[gm] * 1e3
let mix_gm_gm_id = @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[id]
let mix_gm_vds_vdsat = @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmgm.msky130_fd_pr__nfet_01v8[vdsat]
print mix_gm_id_ma mix_gm_gm_ms mix_gm_gm_id mix_gm_vds_vdsat

* mixer switch at the LO crossing
let mix_switch_id_ma = @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[id] * 1e3
let mix_switch_gm_ms = @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[gm] * 1e3
let mix_switch_gm_id = @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[id]
let mix_switch_vds_vdsat = @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmix.xmsw_p.msky130_fd_pr__nfet_01v8[vdsat]
print mix_switch_id_ma mix_switch_gm_ms mix_switch_gm_id mix_switch_vds_vdsat

* IF follower
let follower_id_ma = @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[id] * 1e3
let follower_gm_ms = @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[gm] * 1e3
let follower_gm_id = @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[id]
let follower_vds_vdsat = @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifb.xmfol_p.msky130_fd_pr__nfet_01v8[vdsat]
print follower_id_ma follower_gm_ms follower_gm_id follower_vds_vdsat

* IF follower sink
let follower_sink_id_ma = @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[id] * 1e3
let follower_sink_gm_ms = @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[gm] * 1e3
let follower_sink_gm_id = @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[id]
let follower_sink_vds_vdsat = @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xifb.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat]
print follower_sink_id_ma follower_sink_gm_ms follower_sink_gm_id follower_sink_vds_vdsat

* LO buffer pair device
let lo_pair_id_ma = @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[id] * 1e3
let lo_pair_gm_ms = @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[gm] * 1e3
let lo_pair_gm_id = @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[id]
let lo_pair_vds_vdsat = @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlob.xmpair_p.msky130_fd_pr__nfet_01v8[vdsat]
print lo_pair_id_ma lo_pair_gm_ms lo_pair_gm_id lo_pair_vds_vdsat

* LO buffer tail
let lo_tail_id_ma = @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[id] * 1e3
let lo_tail_gm_ms = @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[gm] * 1e3
let lo_tail_gm_id = @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[id]
let lo_tail_vds_vdsat = @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xlob.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
print lo_tail_id_ma lo_tail_gm_ms lo_tail_gm_id lo_tail_vds_vdsat

* bias_gen transconductor
let bias_gm_id_ma = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
let bias_gm_gm_ms = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let bias_gm_gm_id = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let bias_gm_vds_vdsat = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
print bias_gm_id_ma bias_gm_gm_ms bias_gm_gm_id bias_gm_vds_vdsat
.endc
.end
