small-signal loop gain of the core on its tank, gm pair on against held off
.include $ROOT/spice/vco.spice

.param code3=0 code2=0 code1=0 code0=0 vtune=0
.include $ROOT/bench/blocks_harness.spice

* the tail gate follows vtail through a unity buffer that the off runs set to zero
etail vtail_core 0 vtail 0 1
vrange range 0 {vdd}
xtank tankp tankn vdd coil_tank
idrive tankn tankp dc 0 ac 1

.control
set num_threads=1
op
let top = v(vdd)
set supply = "$&top"

* high range 3.6 to 6.4 GHz, low range 2.7 to 5 GHz; code 0 at vtune 0, code 15 at vtune vdd
foreach range 1 0
  foreach level 0 1
    let setting = $supply*$level
    let rangeset = $supply*$range
    alter vrange dc = $&rangeset
    alter vb3 dc = $&setting
    alter vb2 dc = $&setting
    alter vb1 dc = $&setting
    alter vb0 dc = $&setting
    alter vvt dc = $&setting
    if $range = 1
      set start = 3.6e9
      set stop = 6.4e9
      set name = high_code$level
    else
      set start = 2.7e9
      set stop = 5e9
      set name = low_code$level
    end

    alter etail gain = 1
    ac lin 281 $start $stop
    let y = 1/(v(tankp) - v(tankn))
    let g_on = real(y)
    let b_on = imag(y)
    meas ac f_on when b_on=0 cross=last
    meas ac g_total find g_on at=f_on
    set oscillation = "$&f_on"
    set conductance = "$&g_total"

    alter etail gain = 0
    ac lin 281 $start $stop
    let y = 1/(v(tankp) - v(tankn))
    let g_off = real(y)
    meas ac g_tank find g_off at=$oscillation
    let loopgain_$name = ($&g_tank - $conductance)/$&g_tank
    let freq_ghz_$name = $oscillation/1e9
    let rtank_ohm_$name = 1/g_tank
    print loopgain_$name freq_ghz_$name rtank_ohm_$name
  end
end
.endc
.end
