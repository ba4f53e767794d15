whole macro through en, range changes and en low at the centre codes
.include $ROOT/spice/vco.spice

* 1.5 uA rms in 20 GHz, from the tank's .noise
.param seed=1.5u
.include $ROOT/bench/harness.spice

* centre codes, high range 10 and low range 8
.param high3=1 high2=0 high1=1 high0=0
.param low3=1 low2=0 low1=0 low0=0

* en at 5 ns, low range at 80 ns, high again at 160 ns, en low at 240 ns
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd} 240n {vdd} 240.1n 0)
vrange range_drive 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 160n 0 160.1n {vdd})
vb3 b3_drive 0 pwl(0 {vdd*high3} 80n {vdd*high3} 80.1n {vdd*low3} 160n {vdd*low3} 160.1n {vdd*high3})
vb2 b2_drive 0 pwl(0 {vdd*high2} 80n {vdd*high2} 80.1n {vdd*low2} 160n {vdd*low2} 160.1n {vdd*high2})
vb1 b1_drive 0 pwl(0 {vdd*high1} 80n {vdd*high1} 80.1n {vdd*low1} 160n {vdd*low1} 160.1n {vdd*high1})
vb0 b0_drive 0 pwl(0 {vdd*high0} 80n {vdd*high0} 80.1n {vdd*low0} 160n {vdd*low0} 160.1n {vdd*high0})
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
save xvco.tankp xvco.tankn xvco.rfgp xvco.rfgn
if supply > 1.75 & supply < 1.85
  tran 2p 300n 0 2p
else
  tran 2p 300n 0 10p
end
let isupply = -i(vdd)
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let rfgp = v(xvco.rfgp)
let rfgn = v(xvco.rfgn)
wrdata function.dat outp outn en range vdd isupply tankp tankn rfgp rfgn
.endc
.end
