power-up with en tied high, then a 20 ns low pulse on en, seeded with tank noise, with its settled reference
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param noise_rms=1.5u
* signoff's own seed line comes before this one, and ngspice keeps the first, so
* mismatch samples keep their seeds while a hand run repeats the nominal one
.option seed=1

* The power-up run ramps the supplies from 0 at 5 ns to the corner value at 105 ns, with every
* pin following vdd, and pulses en low from 170 to 190 ns. The reference holds every source at
* its final value from the operating point, without the pulse, and is kicked on the outputs.
.param ramp=1 pulse=1 kick=0
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 5n {vdd*(1-ramp)} 105n {vdd})
vref vref 0 pwl(0 {vdd*(1-ramp)} 5n {vdd*(1-ramp)} 105n {vdd})
.include $ROOT/bench/macro_pins.spice
ikick outp outn pulse(0 {kick} 0.1n 50p 50p 0.3n 1)

* en follows vdd; high range, code 8 at mid vtune
ven en_drive 0 pwl(0 {vdd*(1-ramp)} 5n {vdd*(1-ramp)} 105n {vdd} 170n {vdd} 170.1n {vdd*(1-pulse)} 190n {vdd*(1-pulse)} 190.1n {vdd})
vrange range_drive 0 pwl(0 {vdd*(1-ramp)} 5n {vdd*(1-ramp)} 105n {vdd})
vb3 b3_drive 0 pwl(0 {vdd*(1-ramp)} 5n {vdd*(1-ramp)} 105n {vdd})
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vvt vt_drive 0 pwl(0 {vdd*(1-ramp)/2} 5n {vdd*(1-ramp)/2} 105n {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 17 digits keep apart the times of the short steps after a breakpoint
set numdgt=16
save outp outn en range vdd i(vdd) ibias vref
* every net of the core, for its stress and junction check
save xvco.xbias.tail_filter xvco.xbias.rf_filter
save vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort
save xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0

* steps of at most 10 ps: swings, times, power and stress need no finer step, and
* the edge and function benches keep 2 ps for frequency

* settled reference, and the settled bias levels from its operating point
alterparam ramp=0
alterparam pulse=0
alterparam kick=5m
reset
op
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata settled.dat tail_filter rf_filter vtail vgate vvar
reset
tran 2p 40n 0 10p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata powerup_ref.dat outp outn en range vdd isupply tankp tankn rfgp rfgn

* power-up and en pulse
alterparam ramp=1
alterparam pulse=1
alterparam kick=0
reset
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
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata powerup_filters.dat en range vdd bank3 bank2 bank1 bank0 tail_filter rf_filter vtail vgate vvar
wrdata powerup_nodes.dat outp outn vdd vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0
.endc
.end
