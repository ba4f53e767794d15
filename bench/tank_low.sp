low-range tank admittance with the rf pair off and its coil shorted, 3.3 to 4.3 GHz
.include $ROOT/spice/vco.spice

.param code3=1 code2=0 code1=0 code0=0 vtune={vdd/2}
.include $ROOT/bench/blocks_harness.spice

* gm pair held off, tank coil in place, unit differential current
vrange range 0 0
vtailoff vtail_core 0 0
xtank tankp tankn vdd coil_tank
idrive tankn tankp dc 0 ac 1

.control
set num_threads=1
ac lin 201 3.3e9 4.3e9
let z = v(tankp) - v(tankn)
let zr = real(z)
let zi = imag(z)
meas ac resonance_ghz when zi=0 cross=last
let resonance_ghz = resonance_ghz/1e9
meas ac r_diff_ohm find zr when zi=0 cross=last
let y = 2/z
let g_ms = real(y)*1e3
meas ac g_3g3_ms find g_ms at=3.3e9
meas ac g_3g8_ms find g_ms at=3.8e9
meas ac g_4g3_ms find g_ms at=4.3e9
print resonance_ghz
.endc
.end
