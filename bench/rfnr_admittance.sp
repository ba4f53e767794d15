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
ac lin 101 4.4e9 5.4e9
let y = -i(vtp)/0.5
let g_ms = real(y)*1e3
let b_ms = imag(y)*1e3
meas ac g_on_4g4_ms find g_ms at=4.4e9
meas ac g_on_4g9_ms find g_ms at=4.9e9
meas ac g_on_5g4_ms find g_ms at=5.4e9
meas ac b_on_4g4_ms find b_ms at=4.4e9
meas ac b_on_4g9_ms find b_ms at=4.9e9
meas ac b_on_5g4_ms find b_ms at=5.4e9

* the coil's centre tap lifted to vdd leaves the branch passive
op
let shift = v(vdd) - v(vrf)
alter vrfshift dc = $&shift
ac lin 101 4.4e9 5.4e9
let y = -i(vtp)/0.5
let g_ms = real(y)*1e3
meas ac g_off_4g9_ms find g_ms at=4.9e9
let g_pair_4g9_ms = ac1.g_on_4g9_ms - g_off_4g9_ms
print g_pair_4g9_ms
.endc
.end
