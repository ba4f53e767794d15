operating point of the core devices and the resistance of each core poly resistor
.include $ROOT/spice/vco.spice

.param code3=1 code2=0 code1=0 code0=0 vtune={vdd/2}
.include $ROOT/bench/blocks_harness.spice

vtaillink vtail vtail_core 0
vrange range 0 {vdd}
xtank tankp tankn vdd coil_tank

.control
set num_threads=1
op

* transconductance, drain current and overdrive
let gm_ms_gm_pair = @m.xcore.xgmp.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_ua_gm_pair = abs(@m.xcore.xgmp.msky130_fd_pr__nfet_01v8[id])*1e6
let vov_mv_gm_pair = abs(@m.xcore.xgmp.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xgmp.msky130_fd_pr__nfet_01v8[vth])*1e3
print gm_ms_gm_pair id_ua_gm_pair vov_mv_gm_pair
let gm_ms_tail = @m.xcore.xtail.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_ua_tail = abs(@m.xcore.xtail.msky130_fd_pr__nfet_01v8[id])*1e6
let vov_mv_tail = abs(@m.xcore.xtail.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xtail.msky130_fd_pr__nfet_01v8[vth])*1e3
print gm_ms_tail id_ua_tail vov_mv_tail
let gm_ms_follower = @m.xcore.xfp.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_ua_follower = abs(@m.xcore.xfp.msky130_fd_pr__nfet_01v8[id])*1e6
let vov_mv_follower = abs(@m.xcore.xfp.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xfp.msky130_fd_pr__nfet_01v8[vth])*1e3
print gm_ms_follower id_ua_follower vov_mv_follower
let gm_ms_sink = @m.xcore.xsp.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_ua_sink = abs(@m.xcore.xsp.msky130_fd_pr__nfet_01v8[id])*1e6
let vov_mv_sink = abs(@m.xcore.xsp.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xsp.msky130_fd_pr__nfet_01v8[vth])*1e3
print gm_ms_sink id_ua_sink vov_mv_sink
let gm_ms_rf_pair = @m.xcore.xrfp.msky130_fd_pr__pfet_01v8[gm]*1e3
let id_ua_rf_pair = abs(@m.xcore.xrfp.msky130_fd_pr__pfet_01v8[id])*1e6
let vov_mv_rf_pair = abs(@m.xcore.xrfp.msky130_fd_pr__pfet_01v8[vgs] - @m.xcore.xrfp.msky130_fd_pr__pfet_01v8[vth])*1e3
print gm_ms_rf_pair id_ua_rf_pair vov_mv_rf_pair
let gm_ms_clamp = @m.xcore.xclamp.msky130_fd_pr__nfet_01v8[gm]*1e3
let id_ua_clamp = abs(@m.xcore.xclamp.msky130_fd_pr__nfet_01v8[id])*1e6
let vov_mv_clamp = abs(@m.xcore.xclamp.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xclamp.msky130_fd_pr__nfet_01v8[vth])*1e3
print gm_ms_clamp id_ua_clamp vov_mv_clamp
let v_pin = v(ibias)
let v_gate = v(vgate)
let v_tail_node = v(xcore.tail)
let v_bank = v(vbank)
let v_rf = v(vrf)
let v_var = v(vvar)
print v_pin v_gate v_tail_node v_bank v_rf v_var
* poly resistors, body and contact heads
let r_kohm_gate = (@r.xcore.xrgp.rbody[resistance] + @r.xcore.xrgp.rhead[resistance])*1e-3
let r_kohm_sink = (@r.xcore.xrsp.rbody[resistance] + @r.xcore.xrsp.rhead[resistance])*1e-3
let r_kohm_bank3 = (@r.xcore.xbias3p.rbody[resistance] + @r.xcore.xbias3p.rhead[resistance])*1e-3
let r_kohm_bank0 = (@r.xcore.xbias0p.rbody[resistance] + @r.xcore.xbias0p.rhead[resistance])*1e-3
let r_kohm_varactor = (@r.xcore.xgatep.rbody[resistance] + @r.xcore.xgatep.rhead[resistance])*1e-3
print r_kohm_gate r_kohm_sink r_kohm_bank3 r_kohm_bank0 r_kohm_varactor
.endc
.end
