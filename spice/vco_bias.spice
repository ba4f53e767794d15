.subckt vco_bias vdd vss ibias en range vtail vsink vgate vvar vrf ikeep vbank rshort

* input buffers
xen_inv en en_b vdd vss vco_inv
xen_buf en_b en_buf vdd vss vco_inv
xrange_inv range range_b vdd vss vco_inv
xrange_buf range_b range_buf vdd vss vco_inv

* range delays
* Each delay is an RC on a gate output, sensed by an inverter whose threshold sits near
* vdd/2, so rising and falling delays match at about 0.69 RC. The 30 ns copy is three
* 10 ns stages in series, so each RC settles within the shortest range segment.
xrange_r10 range_b range_rc10 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 0.14 pF gives 10 ns
xrange_c10 range_rc10 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF plus gate load for 10 ns
xrange_sense10 range_rc10 range_late10 vdd vss vco_inv
xrange_restore10 range_late10 range_late10_b vdd vss vco_inv

xrange_r20 range_late10 range_rc20 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, second 10 ns stage
xrange_c20 range_rc20 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xrange_c10
xrange_sense20 range_rc20 range_late20_b vdd vss vco_inv

xrange_r30 range_late20_b range_rc30 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, third 10 ns stage
xrange_c30 range_rc30 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xrange_c10
xrange_sense30 range_rc30 range_late30 vdd vss vco_inv
xrange_restore30 range_late30 range_late30_b vdd vss vco_inv

* en delays
* The en delay capacitors return to vdd and are recharged to vdd while en is low, so they
* power up, and come back from a short low pulse, in the just-enabled state. A capacitor
* fed through its resistor lags a rising vdd by RC times the ramp rate, so only the short
* first stage faces the ramp. The later stages are fed from logic that tracks vdd and
* start timing when the stage before them ends.
xen_r5 en_b en_rc5 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 72 fF gives 5 ns and a 0.15 V lag on a 100 ns ramp
xen_c5 en_rc5 vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF for 5 ns
xen_reset5 en_rc5 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges 72 fF in well under 1 ns
xen_sense5 en_rc5 en_late5 vdd vss vco_inv
xen_early5 en_late5 en_early5 vdd vss vco_inv

xen_r12 en_early5 en_rc12 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 98 fF gives 7 ns more
xen_c12 en_rc12 vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF for 12 ns from en
xen_reset12 en_rc12 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges 98 fF in well under 1 ns
xen_sense12 en_rc12 en_late12 vdd vss vco_inv
xen_early12 en_late12 en_early12 vdd vss vco_inv

xen_r30 en_early12 en_rc30 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 0.26 pF gives 18 ns more
xen_c30 en_rc30 vdd sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 0.26 pF for 30 ns from en
xen_reset30 en_rc30 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges 0.26 pF in about 1 ns
xen_sense30 en_rc30 en_late30 vdd vss vco_inv

* range edge pulses, each the xor of range and its delayed copy
xpulse10 range_buf range_late10 range_b range_late10_b pulse10 vdd vss vco_aoi22
xpulse10_inv pulse10 pulse10_b vdd vss vco_inv
xpulse30 range_buf range_late30 range_b range_late30_b pulse30 vdd vss vco_aoi22

* tail hold and release
xhold en_buf en_late12 pulse10_b hold vdd vss vco_nand3
xrelease hold release vdd vss vco_inv

* fast-settle windows
xwindow_en en_b en_late30 window_en vdd vss vco_nor2
xwindow_en_inv window_en window_en_b vdd vss vco_inv

* range window only counts while enabled, so no boost current flows when en is low
xwindow_range pulse30 en_buf window_range_b vdd vss vco_nand2
xwindow window_en_b window_range_b window vdd vss vco_nand2
xwindow_inv window window_b vdd vss vco_inv
xrf_window window range_buf rf_window_b vdd vss vco_nand2
xrf_window_inv rf_window_b rf_window vdd vss vco_inv

* rf pair and tail boost enables
xrf_on en_buf range_buf rf_on_b vdd vss vco_nand2
xrf_on_inv rf_on_b rf_on vdd vss vco_inv
xtail_boost window release tail_boost_b vdd vss vco_nand2
xtail_boost_inv tail_boost_b tail_boost vdd vss vco_inv

* gm replica on the reference pin
* The bench current flows here at all times, so ibias never floats. The replica runs at the
* pair's current density, so the pin sits at 1.12 to 1.25 V and a host pfet mirror keeps
* at least 0.3 V at 1.62 V.
xgm_diode ibias ibias gm_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ core pair density, 25 uA per um
xgm_res  gm_source vss vss sky130_fd_pr__res_high_po w=1 l=8.4 $ 3.1k, 0.31 V at 100 uA

* pair gate bias
* vgate sits two fifths of the way from the pin to vdd, so it rises with the supply and the
* pair's drain-to-gate stress at 1.98 V stays below that of a fixed bias. The 4 uA that
* the divider returns into the pin moves the replica by a few mV. The divider stays on
* while en is low, so vgate is already settled when the pair starts and the first cycles
* at full swing do not see the pin's lower level. It costs about 4 uA while off.
xgate_res ibias vgate vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 80k, lower leg of the divider
xgate_top vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120k, upper leg, 0.4 of vdd less the pin
xgate_cap vgate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, 12 ns with the divider, short against a supply ramp

* reference copy into the pmos mirror
xcopy    copy_drain ibias copy_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ matches xgm_diode
xcopy_res copy_source vss vss sky130_fd_pr__res_high_po w=1 l=8.4 $ matches xgm_res
xcopy_sw pbias en_buf copy_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode switch, low drop at 100 uA
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ lvt for headroom at 1.62 V, 5 units of 20 uA
xpbias_off pbias en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off

* tail diode (also vsink)
xsink_source vsink pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtail_diode vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ the core tail is 28 of these, for swing at ss_hot
xsink_off vsink en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vsink at 0 V when off

* tail filter and hold
xtail_sw_n vsink release tail_switch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the node sits near 0.9 V
xtail_sw_p vsink hold tail_switch vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35
xtail_res tail_switch vtail vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2M, its noise current into 5 pF gives 3 nV/rtHz at 1 MHz
xtail_bypass_n tail_switch window vtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts xtail_res in the window
xtail_bypass_p tail_switch window_b vtail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35
xtail_cap vtail vss sky130_fd_pr__cap_mim_m3_1 w=47.4 l=47.4 $ 4.5 pF plus 0.5 pF of tail gates, for the tail's pushing
xtail_pull vtail hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 5 pF in about 3 ns

* tail boost
* From release to the end of the window a boost replica of twelve tail units and twelve 100 uA
* sources is joined to vtail, so it charges without draining vsink. The replica gates sense
* vtail itself, so the whole 1.2 mA charges vtail's 5 pF until it nears its final value. The
* replica is powered down about 0.5 ns after the join opens, to avoid kicking vtail.
xtpower_res tail_boost_b tail_power_b vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k on a gate gives the 0.5 ns lag
xtboost_source1 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source2 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source3 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source4 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source5 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source6 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source7 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source8 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source9 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source10 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source11 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source12 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_power tboost tail_power_b tboost_source_d vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ cascode switch for 1.2 mA
xtboost_diode1 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode2 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode3 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode4 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode5 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode6 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode7 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode8 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode9 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode10 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode11 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_diode12 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches xtail_diode
xtboost_join_n tboost tail_boost vtail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.2 mA charging current, not lvt because of off leakage
xtboost_join_p tboost tail_boost_b vtail vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ pmos half, charge roughly cancels the nmos

* rf sink bias
xrfsink_source rfsink_bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA unit
xrfsink_diode rfsink_bias rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ own diode, kept apart from vsink
xrfsink_off rfsink_bias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the sinks off

* rf replica
xrf_diode rf_diode rf_diode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one rf pair unit
xrf_sink rf_diode rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 20 uA, matches xrfsink_diode

* rf filter and pair off
xrf_res  rf_diode vrf vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2M sets the noise floor with 4 pF
xrf_bypass_n rf_diode rf_window vrf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts xrf_res in the rf window
xrf_bypass_p rf_diode rf_window_b vrf vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35
xrf_cap  vrf vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF to vdd, so the pair gate follows vdd
xrf_pull vrf rf_on vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lifts 4 pF to vdd in about 2 ns

* rf replica boost
* In the rf window a boost replica of 32 units, each with its own 20 uA sink, is joined to
* vrf, so the filter capacitor slews at about 0.6 mA and lands at the replica gate voltage.
* The replica gates sense vrf itself, so they take no sink current while vrf is still high.
* Repeated units are used because the kit threshold depends on the total width, so nf
* devices would not match xrf_diode. The replica is powered down 0.5 ns after the join
* opens, to avoid kicking vrf as it turns off.
xrfpower_res rf_window rf_power vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k on a gate gives the 0.5 ns lag
xrfboost_diode1 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode2 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode3 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode4 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode5 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode6 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode7 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode8 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode9 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode10 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode11 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode12 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode13 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode14 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode15 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode16 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode17 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode18 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode19 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode20 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode21 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode22 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode23 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode24 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode25 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode26 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode27 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode28 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode29 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode30 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode31 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_diode32 rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xrf_diode
xrfboost_sink1 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink2 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink3 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink4 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink5 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink6 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink7 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink8 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink9 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink10 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink11 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink12 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink13 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink14 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink15 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink16 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink17 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink18 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink19 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink20 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink21 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink22 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink23 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink24 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink25 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink26 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink27 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink28 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink29 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink30 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink31 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_sink32 rfboost_sink_d rfsink_bias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches xrf_sink
xrfboost_power rfboost rf_power rfboost_sink_d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode switch for 640 uA
xrfboost_join_n rfboost rf_window vrf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.6 mA slewing current, not lvt because its off leakage would shift vrf through 2M
xrfboost_join_p rfboost rf_window_b vrf vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pmos half, charge roughly cancels the nmos

* keep-alive current
xkeep    ikeep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA unit

* varactor bias
xvar_top_sw var_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop near that of xvar_bottom_sw
xvar_top var_top vvar vss sky130_fd_pr__res_high_po w=0.35 l=66 $ 66k, vvar near 0.78 vdd centres the varactor on vtune = vdd/2
xvar_bottom vvar var_bottom vss sky130_fd_pr__res_high_po w=0.35 l=234 $ 234k, 6 uA in the divider
xvar_bottom_sw var_bottom en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop near that of xvar_top_sw
xvar_cap vvar vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 1 MHz corner with the divider
xvar_off vvar en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds vvar at 0 V when off

* varactor fast start
* For the first 30 ns after en rises, a 6k copy of the divider is joined to vvar. The copy
* is powered down 0.5 ns after the join opens, so its switches do not kick vvar.
xvfpower_res window_en varfast_power vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k on a gate gives the 0.5 ns lag
xvfpower_res_b window_en_b varfast_power_b vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xvfpower_res
xvarfast_top_sw varfast_top varfast_power_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drop matched to xvarfast_bottom_sw
xvarfast_top varfast_top varfast_tap vss sky130_fd_pr__res_high_po w=1 l=3.5 $ 1.3k, same ratio as the divider
xvarfast_bottom varfast_tap varfast_bottom vss sky130_fd_pr__res_high_po w=1 l=12.5 $ 4.7k
xvarfast_bottom_sw varfast_bottom varfast_power vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop matched to xvarfast_top_sw
xvarfast_join_n varfast_tap window_en vvar vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5k join, small against the 1.5k copy
xvarfast_join_p varfast_tap window_en_b vvar vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35

* bank off-node bias
* A follower from the replica node sources the bank charge at a code step. Its load is
* opened while off, so vbank then floats near its level and draws nothing.
xbank_follower vdd ibias vbank vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for a 1 V level, sources 0.15 mA at a step
xbank_load vbank bank_sink vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400k, about 2 uA of follower bias
xbank_off bank_sink en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the load when off

* l3 short drive
* The short's gate follows range through an RC of about 6 ns, so its edge no longer couples
* straight into the gate nodes.
xshort_res range_buf rshort vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40k into about 0.15 pF of short gate

.ends vco_bias
