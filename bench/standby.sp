standby current with en low and ibias flowing, then leakage with ibias stopped
.include $ROOT/spice/vco.spice

.param noise_rms=0
.include $ROOT/bench/harness.spice

* en low in the high range, code 8 at mid vtune
ven en_drive 0 0
vrange range_drive 0 {vdd}
vb3 b3_drive 0 {vdd}
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vvt vt_drive 0 {vdd/2}

.control
set num_threads=1
save vdd i(vdd) ibias

* A failed operating point can leave the logic undecided, so the currents are read over
* the end of short transients from it.
tran 10p 40n
let isupply = -i(vdd)
meas tran standby_current avg isupply from=20n to=40n
let standby_ua = standby_current*1e6
print standby_ua

alterparam host_current = 0
reset
tran 10p 40n
let isupply = -i(vdd)
meas tran leakage_current avg isupply from=20n to=40n
meas tran pin_v avg v(ibias) from=20n to=40n
let leakage_ua = leakage_current*1e6
print leakage_ua
.endc
.end
