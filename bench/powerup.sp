power-up with en tied high, then a 20 ns low pulse on en, seeded with tank noise
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param seed=1.5u

* supplies ramped from 0 at 5 ns to the corner value at 105 ns
vdd vdd 0 pwl(0 0 5n 0 105n {vdd})
vref vref 0 pwl(0 0 5n 0 105n {vdd})
.include $ROOT/bench/macro_pins.spice

* en follows vdd, low from 170 to 190 ns
ven en_drive 0 pwl(0 0 5n 0 105n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd})
vrange range_drive 0 pwl(0 0 5n 0 105n {vdd})

* code 8 at mid vtune
vb3 b3_drive 0 pwl(0 0 5n 0 105n {vdd})
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vvt vt_drive 0 pwl(0 0 5n 0 105n {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 17 digits keep apart the times of the short steps after a breakpoint
set numdgt=16
save outp outn en range vdd i(vdd) ibias vref xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn

* steps of at most 10 ps: swings, times, power and stress need no finer step, and
* the edge and function benches keep 2 ps for frequency
tran 2p 300n 0 10p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
meas tran pin_v find v(ibias) at=160n
let host_drop = v(vref) - v(ibias)
meas tran host_vsd find host_drop at=160n
wrdata powerup.dat outp outn en range vdd isupply tankp tankn rfgp rfgn

.endc
.end
