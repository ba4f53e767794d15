follower with its full load at 5.3 GHz, tank driven at 0.5 V a side
.include $ROOT/spice/vco.spice

.param code3=0 code2=1 code1=1 code0=1 vtune={vdd/2}
.param freq=5.3g amplitude=0.5
.include $ROOT/bench/blocks_harness.spice

vrange range 0 {vdd}
vtaillink vtail vtail_core 0
vtp tankp 0 sin({vdd} {amplitude} {freq})
vtn tankn 0 sin({vdd} {-amplitude} {freq})

* fundamental of the differential output against the tank drive
bsin sine 0 v='(v(outp)-v(outn))*sin(2*pi*freq*time)'
bcos cosine 0 v='(v(outp)-v(outn))*cos(2*pi*freq*time)'

.control
set num_threads=1
tran 1p 6n 0 1p
let period = 1/5.3e9
let start = 6n - 10*period
meas tran in_phase integ v(sine) from=$&start to=6n
meas tran quadrature integ v(cosine) from=$&start to=6n
let gain = 2*sqrt(in_phase^2 + quadrature^2)/(10*period)/(2*0.5)
let lag_deg = -180/pi*atan(quadrature/in_phase)
let slope = deriv(v(outp))
meas tran fall_slope min slope from=$&start to=6n
let slew_v_per_ns = -fall_slope/1e9
print gain lag_deg slew_v_per_ns
.endc
.end
