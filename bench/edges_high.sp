band edges of the high range from a differential start
.include $ROOT/spice/vco.spice

.param noise_rms=0
.include $ROOT/bench/harness.spice

ven en_drive 0 {vdd}
vrange range_drive 0 {vdd}
vb3 b3_drive 0 0
vb2 b2_drive 0 0
vb1 b1_drive 0 0
vb0 b0_drive 0 0
vvt vt_drive 0 0

* unbalanced pair gates give the tank a differential current step at time 0
.ic v(xvco.xcore.gatep)=1.6 v(xvco.xcore.gaten)=0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn en range vdd i(vdd)
save xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn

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
  tran 2p 30n 0 2p
  let isupply = -i(vdd)
  let tankp = v(xvco.tankp)
  let tankn = v(xvco.tankn)
  let rfgp = v(xvco.rfgp)
  let rfgn = v(xvco.rfgn)
  set record = code_$level
  wrdata $record outp outn en range vdd isupply tankp tankn rfgp rfgn
end
.endc
.end
