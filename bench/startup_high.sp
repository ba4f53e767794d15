startup in the high range from en, seeded with tank noise
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param seed=1.5u
.include $ROOT/bench/harness.spice

ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1 2)
vrange range_drive 0 {vdd}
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
save xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn xvco.vtail xvco.vsink xvco.vgate xvco.vvar xvco.rfdrain xvco.vbank xvco.xcore.gatep xvco.xcore.gaten xvco.xcore.tail xvco.xcore.sinkp xvco.xcore.sinkn xvco.xcore.varp xvco.xcore.varn xvco.xcore.bit3_p xvco.xcore.bit3_n xvco.xcore.gate3 xvco.xcore.bias3 xvco.xcore.bit2_p xvco.xcore.bit2_n xvco.xcore.gate2 xvco.xcore.bias2 xvco.xcore.bit1_p xvco.xcore.bit1_n xvco.xcore.gate1 xvco.xcore.bias1 xvco.xcore.bit0_p xvco.xcore.bit0_n xvco.xcore.gate0 xvco.xcore.bias0

* steps of at most 10 ps: swings, times, power and stress need no finer step, and
* the edge and function benches keep 2 ps for frequency

* code 0 at vtune 0, then code 15 at vtune vdd; reset clears the first run's state
op
let top = v(vdd)
set supply = "$&top"
foreach level 0 1
  reset
  let setting = $supply*$level
  alter vb3 dc = $&setting
  alter vb2 dc = $&setting
  alter vb1 dc = $&setting
  alter vb0 dc = $&setting
  alter vvt dc = $&setting
  tran 2p 150n 0 10p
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
  let rfdrain = v(xvco.rfdrain)
  let vbank = v(xvco.vbank)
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
  set record = code_$level
  wrdata $record outp outn en range vdd isupply vtune bank3 bank2 bank1 bank0 vss tankp tankn rfgp rfgn vtail vsink vgate vvar rfdrain vbank gatep gaten tail sinkp sinkn varp varn bit3_p bit3_n gate3 bias3 bit2_p bit2_n gate2 bias2 bit1_p bit1_n gate1 bias1 bit0_p bit0_n gate0 bias0
end
.endc
.end
