per-side tank admittance of the core in the high range, with and without the rf pair's gm
.include $ROOT/spice/vco.spice

.param code3=0 code2=1 code1=1 code0=1 vtune={vdd/2}
.include $ROOT/bench/blocks_harness.spice

* gm pair held off so that only the passive tank and the rf pair remain
vrange range 0 {vdd}
vtailoff vtail_core 0 0
vtp tankp 0 dc {vdd} ac 0.5
vtn tankn 0 dc {vdd} ac 0.5 180

.control
set num_threads=1
ac lin 21 4.4e9 5.4e9
let y = -i(vtp)/0.5
let g_on = real(y)
let b_on = imag(y)

* the coil's centre tap lifted to vdd leaves the branch passive
op
let shift = v(vdd) - v(vrf)
alter vrfshift dc = $&shift
ac lin 21 4.4e9 5.4e9
let y = -i(vtp)/0.5
let g_off = real(y)

* a lossless coil leaves everything but the branch's own loss
alter @r.xrfnr.rsp[resistance] = 1e-6
alter @r.xrfnr.rsn[resistance] = 1e-6
alter @r.xrfnr.rpp[resistance] = 1e12
alter @r.xrfnr.rpn[resistance] = 1e12
ac lin 21 4.4e9 5.4e9
let y = -i(vtp)/0.5
let g_ideal = real(y)

let share = (ac2.g_off - ac1.g_on)/(ac2.g_off - g_ideal)
let g_on_4g9_ms = ac1.g_on[10]*1e3
let b_on_4g9_ms = ac1.b_on[10]*1e3
let g_off_4g9_ms = ac2.g_off[10]*1e3
let g_branch_4g9_ms = (ac2.g_off[10] - g_ideal[10])*1e3
let share_4g4 = share[0]
let share_4g9 = share[10]
let share_5g4 = share[20]
let share_min = vecmin(share)
let share_max = vecmax(share)
print g_on_4g9_ms g_off_4g9_ms g_branch_4g9_ms b_on_4g9_ms share_4g4 share_4g9 share_5g4 share_min share_max
.endc
.end
