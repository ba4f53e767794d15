whole macro through en, range changes and en low at the centre codes
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param noise_rms=1.5u
* signoff's own seed line comes before this one, and ngspice keeps the first, so
* mismatch samples keep their seeds while a hand run repeats the nominal one
.option seed=1
.include $ROOT/bench/harness.spice

* centre codes, high range 10 and low range 8
.param high3=1 high2=0 high1=1 high0=0
.param low3=1 low2=0 low1=0 low0=0

* en at 5 ns, low range at 60 ns, high again at 120 ns, en low at 180 ns; each range runs
* 55 to 60 ns, the start-up from en or the restart after a range change and 15 ns to read it
* en_op holds en high for the operating point that gives the settled bias levels
.param en_op=0
ven en_drive 0 pwl(0 {vdd*en_op} 5n {vdd*en_op} 5.1n {vdd} 180n {vdd} 180.1n 0)
vrange range_drive 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd})
vb3 b3_drive 0 pwl(0 {vdd*high3} 60n {vdd*high3} 60.1n {vdd*low3} 120n {vdd*low3} 120.1n {vdd*high3})
vb2 b2_drive 0 pwl(0 {vdd*high2} 60n {vdd*high2} 60.1n {vdd*low2} 120n {vdd*low2} 120.1n {vdd*high2})
vb1 b1_drive 0 pwl(0 {vdd*high1} 60n {vdd*high1} 60.1n {vdd*low1} 120n {vdd*low1} 120.1n {vdd*high1})
vb0 b0_drive 0 pwl(0 {vdd*high0} 60n {vdd*high0} 60.1n {vdd*low0} 120n {vdd*low0} 120.1n {vdd*high0})
vvt vt_drive 0 {vdd/2}

* The band margin is judged at tt (1.8 V) alone, so that run keeps steps of 2 ps. The other
* corners judge only the swing, which steps of 10 ps read as closely as in the start-up runs.
.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=16
save outp outn en range vdd i(vdd)
* every net of the core, for its stress and junction check
save vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort
save xvco.xbias.tail_filter xvco.xbias.rf_filter
save xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0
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

if supply > 1.75 & supply < 1.85
  tran 2p 232n 0 2p
else
  tran 2p 232n 0 10p
end
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata function.dat outp outn en range vdd isupply tankp tankn rfgp rfgn
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata function_filters.dat en range vdd bank3 bank2 bank1 bank0 tail_filter rf_filter vtail vgate vvar
wrdata function_nodes.dat outp outn vdd vtune bank3 bank2 bank1 bank0 xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.rshort xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0 xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0
.endc
.end
