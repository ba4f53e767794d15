bank drivers with their real loads, tank driven at 4.8 GHz, code 0 to 15 and back
.include $ROOT/spice/vco.spice

.param freq=4.8g amplitude=0.8

vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include $ROOT/bench/host_mirror.spice
xhost vref ibias host_mirror
ven en 0 {vdd}
vrange range 0 {vdd}
vvt vtune 0 {vdd/2}
vcode code 0 pwl(0 0 20n 0 20.1n {vdd} 170n {vdd} 170.1n 0)
rb3 code bank3 1k
rb2 code bank2 1k
rb1 code bank1 1k
rb0 code bank0 1k

xcore vdd 0 tankp tankn rfgp rfgn outp outn vtune range bank3 bank2 bank1 bank0
+ vtail vsink vgate vvar rfdrain vbank vco_core
xbias vdd 0 ibias en range vtail vsink vgate vvar vrf rfdrain vbank rshort vco_bias
xrfnr rfgp rfgn vrf coil_rfnr

* tank amplitude ramps in over 5 ns, so the off bit nodes start settled
btp tankp 0 v='vdd + amplitude*min(time/5n, 1)*sin(2*pi*freq*time)'
btn tankn 0 v='vdd - amplitude*min(time/5n, 1)*sin(2*pi*freq*time)'

* lower of each bit's two nodes
blow3 low3 0 v='min(v(xcore.bit3_p), v(xcore.bit3_n))'
blow2 low2 0 v='min(v(xcore.bit2_p), v(xcore.bit2_n))'
blow1 low1 0 v='min(v(xcore.bit1_p), v(xcore.bit1_n))'
blow0 low0 0 v='min(v(xcore.bit0_p), v(xcore.bit0_n))'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 320n 0 10p
wrdata bankdrive.dat vdd vbank tankp xcore.bit3_p xcore.bit3_n xcore.gate3 xcore.bias3 xcore.late3 xcore.bit2_p xcore.bit2_n xcore.gate2 xcore.bias2 xcore.late2 xcore.bit1_p xcore.bit1_n xcore.gate1 xcore.bias1 xcore.late1 xcore.bit0_p xcore.bit0_n xcore.gate0 xcore.bias0 xcore.late0

* opening: bank up through half supply to gate down through half supply, then the gate's 90 to 10 % fall
* closing: bank down to gate up, the gate's 10 to 90 % rise, then gate up to bias down through 0.3 V
let half = v(vdd)[0]/2
let high = v(vdd)[0]*0.9
let low_edge = v(vdd)[0]*0.1
foreach bit 3 2 1 0
  meas tran low min v(low$bit) from=20n
  meas tran opening trig v(bank$bit) val=$&half rise=1 targ v(xcore.gate$bit) val=$&half fall=1
  meas tran fall trig v(xcore.gate$bit) val=$&high fall=1 targ v(xcore.gate$bit) val=$&low_edge fall=1
  meas tran bias_open find v(xcore.bias$bit) when v(xcore.gate$bit)=$&half fall=1
  meas tran closing trig v(bank$bit) val=$&half fall=1 targ v(xcore.gate$bit) val=$&half rise=1
  meas tran rise trig v(xcore.gate$bit) val=$&low_edge rise=1 td=170n targ v(xcore.gate$bit) val=$&high rise=1 td=170n
  meas tran settle trig v(xcore.gate$bit) val=$&half rise=1 td=170n targ v(xcore.bias$bit) val=0.3 fall=1 td=170n
  let opening_ns = opening*1e9
  let fall_ns = fall*1e9
  let closing_ns = closing*1e9
  let rise_ns = rise*1e9
  let settle_ns = settle*1e9
  let gate_over = vecmax(v(xcore.gate$bit) - v(vdd))
  let gate_under = vecmin(v(xcore.gate$bit))
  let bias_over = vecmax(v(xcore.bias$bit) - v(vdd))
  let bias_under = vecmin(v(xcore.bias$bit))
  let late_over = vecmax(v(xcore.late$bit) - v(vdd))
  let late_under = vecmin(v(xcore.late$bit))
  echo low_v$bit = $&low
  echo opening_ns$bit = $&opening_ns
  echo fall_ns$bit = $&fall_ns
  echo bias_at_opening_v$bit = $&bias_open
  echo closing_ns$bit = $&closing_ns
  echo rise_ns$bit = $&rise_ns
  echo bias_after_gate_ns$bit = $&settle_ns
  echo gate_over_vdd_v$bit = $&gate_over
  echo gate_under_vss_v$bit = $&gate_under
  echo bias_over_vdd_v$bit = $&bias_over
  echo bias_under_vss_v$bit = $&bias_under
  echo late_over_vdd_v$bit = $&late_over
  echo late_under_vss_v$bit = $&late_under
end
.endc
.end
