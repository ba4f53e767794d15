* start-up from en and its settled reference, shared by startup_high and startup_low

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param noise_rms=1.5u
* signoff's own seed line comes before this one, and ngspice keeps the first, so
* mismatch samples keep their seeds while a hand run repeats the nominal one
.option seed=1
.include $ROOT/bench/harness.spice

* en rises at 5 ns in the start-up run and is high from the operating point in the
* reference, which a 0.3 ns current pulse on the outputs kicks towards full swing
.param en_start=0 kick=0
ven en_drive 0 pwl(0 {vdd*en_start} 5n {vdd*en_start} 5.1n {vdd})
ikick outp outn pulse(0 {kick} 0.1n 50p 50p 0.3n 1)
vrange range_drive 0 {vdd*range_level}
vb3 b3_drive 0 0
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vvt vt_drive 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 17 digits keep apart the times of the short steps after a breakpoint
set numdgt=16
save outp outn en range vdd i(vdd) vtune bank3 bank2 bank1 bank0
save xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.vrf xvco.rfdrain xvco.vbank xvco.rshort
save xvco.xbias.tail_filter xvco.xbias.rf_filter xvco.xbias.rf_ref
save xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn
save xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2
save xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0
save xvco.xcore.clear3 xvco.xcore.late3 xvco.xcore.edge3 xvco.xcore.sharp3 xvco.xcore.drive3 xvco.xcore.drop3 xvco.xcore.clear2 xvco.xcore.late2 xvco.xcore.edge2 xvco.xcore.sharp2 xvco.xcore.drive2 xvco.xcore.drop2 xvco.xcore.clear1 xvco.xcore.late1 xvco.xcore.edge1 xvco.xcore.sharp1 xvco.xcore.drive1 xvco.xcore.drop1 xvco.xcore.clear0 xvco.xcore.late0 xvco.xcore.edge0 xvco.xcore.sharp0 xvco.xcore.drive0 xvco.xcore.drop0

* steps of at most 10 ps: swings, times, power and stress need no finer step, and
* the edge and function benches keep 2 ps for frequency

* code 0 at vtune 0, then code 15 at vtune vdd, each as a settled reference and then a start-up;
* reset clears the state of the run before, and the alters follow it
* settled levels of the bias outputs, from the operating point with en high
alterparam en_start = 1
reset
op
let top = v(vdd)
set supply = "$&top"
let tail_filter = v(xvco.xbias.tail_filter)
let rf_filter = v(xvco.xbias.rf_filter)
let vtail = v(xvco.vtail)
let vrf = v(xvco.vrf)
let vgate = v(xvco.vgate)
let vvar = v(xvco.vvar)
wrdata settled.dat tail_filter rf_filter vtail vrf vgate vvar
foreach level 0 1
  foreach run 1 0
    if $run = 1
      alterparam en_start = 1
      alterparam kick = 5m
      set stop = 40n
      set record = ref_$level
    else
      alterparam en_start = 0
      alterparam kick = 0
      set stop = 120n
      set record = code_$level
    end
    reset
    let setting = $supply*$level
    alter vb3 dc = $&setting
    alter vb2 dc = $&setting
    alter vb1 dc = $&setting
    alter vb0 dc = $&setting
    alter vvt dc = $&setting
    tran 2p $stop 0 10p
    let isupply = -i(vdd)
    let vss = 0*v(vdd)
    let tankp = v(xvco.tankp)
    let tankn = v(xvco.tankn)
    let rfgp = v(xvco.rfgp)
    let rfgn = v(xvco.rfgn)
    let vtail = v(xvco.vtail)
    let vsink = v(xvco.vsink)
    let vgate = v(xvco.vgate)
    let vvar = v(xvco.vvar)
    let vrf = v(xvco.vrf)
    let rfdrain = v(xvco.rfdrain)
    let vbank = v(xvco.vbank)
    let rshort = v(xvco.rshort)
    let tail_filter = v(xvco.xbias.tail_filter)
    let rf_filter = v(xvco.xbias.rf_filter)
    let rf_ref = v(xvco.xbias.rf_ref)
    let gatep = v(xvco.xcore.gatep)
    let gaten = v(xvco.xcore.gaten)
    let tail = v(xvco.xcore.tail)
    let sinkp = v(xvco.xcore.sinkp)
    let sinkn = v(xvco.xcore.sinkn)
    let varp = v(xvco.xcore.varp)
    let varn = v(xvco.xcore.varn)
    let bit3_p = v(xvco.xcore.bit3_p)
    let bit3_n = v(xvco.xcore.bit3_n)
    let gate3 = v(xvco.xcore.gate3)
    let bias3 = v(xvco.xcore.bias3)
    let bit2_p = v(xvco.xcore.bit2_p)
    let bit2_n = v(xvco.xcore.bit2_n)
    let gate2 = v(xvco.xcore.gate2)
    let bias2 = v(xvco.xcore.bias2)
    let bit1_p = v(xvco.xcore.bit1_p)
    let bit1_n = v(xvco.xcore.bit1_n)
    let gate1 = v(xvco.xcore.gate1)
    let bias1 = v(xvco.xcore.bias1)
    let bit0_p = v(xvco.xcore.bit0_p)
    let bit0_n = v(xvco.xcore.bit0_n)
    let gate0 = v(xvco.xcore.gate0)
    let bias0 = v(xvco.xcore.bias0)
    let clear3 = v(xvco.xcore.clear3)
    let late3 = v(xvco.xcore.late3)
    let edge3 = v(xvco.xcore.edge3)
    let sharp3 = v(xvco.xcore.sharp3)
    let drive3 = v(xvco.xcore.drive3)
    let drop3 = v(xvco.xcore.drop3)
    let clear2 = v(xvco.xcore.clear2)
    let late2 = v(xvco.xcore.late2)
    let edge2 = v(xvco.xcore.edge2)
    let sharp2 = v(xvco.xcore.sharp2)
    let drive2 = v(xvco.xcore.drive2)
    let drop2 = v(xvco.xcore.drop2)
    let clear1 = v(xvco.xcore.clear1)
    let late1 = v(xvco.xcore.late1)
    let edge1 = v(xvco.xcore.edge1)
    let sharp1 = v(xvco.xcore.sharp1)
    let drive1 = v(xvco.xcore.drive1)
    let drop1 = v(xvco.xcore.drop1)
    let clear0 = v(xvco.xcore.clear0)
    let late0 = v(xvco.xcore.late0)
    let edge0 = v(xvco.xcore.edge0)
    let sharp0 = v(xvco.xcore.sharp0)
    let drive0 = v(xvco.xcore.drive0)
    let drop0 = v(xvco.xcore.drop0)
    wrdata $record outp outn en range vdd isupply vtune bank3 bank2 bank1 bank0 vss tankp tankn rfgp rfgn vtail vsink vgate vvar vrf rfdrain vbank rshort tail_filter rf_filter rf_ref gatep gaten tail sinkp sinkn varp varn bit3_p bit3_n gate3 bias3 bit2_p bit2_n gate2 bias2 bit1_p bit1_n gate1 bias1 bit0_p bit0_n gate0 bias0 clear3 late3 edge3 sharp3 drive3 drop3 clear2 late2 edge2 sharp2 drive2 drop2 clear1 late1 edge1 sharp1 drive1 drop1 clear0 late0 edge0 sharp0 drive0 drop0
  end
end
.endc
