supply pushing of the high range at its centre code, a 50 mV step on vdd while running
.include $ROOT/spice/vco.spice

.param noise_rms=0
.param step=0.05 start_step=0
vdd vdd 0 pwl(0 {vdd+start_step} 25n {vdd+start_step} 25.1n {vdd+step})
vref vref 0 {vdd}
.include $ROOT/bench/macro_pins.spice

* centre code 10 at mid vtune, enabled from the operating point and kicked on the outputs
ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vb3 b3_drive 0 {vdd}
vb2 b2_drive 0 0
vb1 b1_drive 0 {vdd}
vb0 b0_drive 0 0
vvt vt_drive 0 {vdd/2}
ikick outp outn pulse(0 5m 0.1n 50p 50p 0.3n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
save outp outn en range vdd i(vdd) xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn

* the step while running, then the stepped supply from its own operating point
tran 2p 47n 0 2p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata pushing_step.dat outp outn en range vdd isupply tankp tankn rfgp rfgn

alterparam start_step = 0.05
reset
tran 2p 25n 0 2p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata pushing_dc.dat outp outn en range vdd isupply tankp tankn rfgp rfgn
.endc
.end
