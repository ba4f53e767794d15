bank steps from code 0 to 15 and back while running, seeded with tank noise
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param noise_rms=1.5u
* signoff's own seed line comes before this one, and ngspice keeps the first, so
* mismatch samples keep their seeds while a hand run repeats the nominal one
.option seed=1
.include $ROOT/bench/harness.spice

* en at 5 ns, code 15 from 90 to 150 ns
.param range_level=1
* en_op holds en high for the operating point that gives the settled bias levels
.param en_op=0
ven en_drive 0 pulse({vdd*en_op} {vdd} 5n 100p 100p 1 2)
vrange range_drive 0 {vdd*range_level}
vb3 b3_drive 0 pwl(0 0 90n 0 90.1n {vdd} 150n {vdd} 150.1n 0)
vb2 b2_drive 0 pwl(0 0 90n 0 90.1n {vdd} 150n {vdd} 150.1n 0)
vb1 b1_drive 0 pwl(0 0 90n 0 90.1n {vdd} 150n {vdd} 150.1n 0)
vb0 b0_drive 0 pwl(0 0 90n 0 90.1n {vdd} 150n {vdd} 150.1n 0)
vvt vt_drive 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 17 digits keep apart the times of the short steps after a breakpoint
set numdgt=16
save outp outn en range vdd i(vdd)
* every net of the core, for its stress and junction check
save vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort
save xvco.xbias.tail_filter xvco.xbias.rf_filter
save xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0

* steps of at most 5 ps: with 10 ps the least swing at ss_hot read 3 mV over the 2 ps
* figure, on a margin of 20 mV, and with 5 ps it stays within 2 mV of it

* settled bias levels
alterparam en_op = 1
reset
op
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata settled.dat tail_filter rf_filter vtail vgate vvar
alterparam en_op = 0
reset

* high range
tran 2p 210n 0 5p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata bankstep_high.dat outp outn en range vdd isupply tankp tankn rfgp rfgn
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata bankstep_high_filters.dat en range vdd bank3 bank2 bank1 bank0 tail_filter rf_filter vtail vgate vvar
wrdata bankstep_high_nodes.dat outp outn vdd vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0
let vgate = v(xvco.vgate)
let vbank = v(xvco.vbank)
wrdata bankstep_bias.dat vgate vbank

* low range from a cleared state
alterparam range_level=0
reset
tran 2p 210n 0 5p
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata bankstep_low.dat outp outn en range vdd isupply tankp tankn rfgp rfgn
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata bankstep_low_filters.dat en range vdd bank3 bank2 bank1 bank0 tail_filter rf_filter vtail vgate vvar
wrdata bankstep_low_nodes.dat outp outn vdd vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0
.endc
.end
