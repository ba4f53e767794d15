.subckt vco_bias vdd vss ibias en range vtail vsink vgate vvar vrf ikeep vbank rshort

* mode decode
xrange_inv range range_b vdd vss vco_inv
xhigh_on en range high_on_b vdd vss vco_nand2
xlow_on en range_b low_on_b vdd vss vco_nand2

* gm replica on the reference pin
* The bench current flows here at all times, so ibias never floats. The replica runs at the
* pair's current density, so the pin sits at 1.12 to 1.25 V and a host pfet mirror keeps
* at least 0.3 V at 1.62 V.
xgm_diode ibias ibias gm_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ core pair density, 25 uA per um
xgm_res gm_source vss vss sky130_fd_pr__res_high_po w=1 l=8.4 $ 3.1k, 0.31 V at 100 uA

* reference copy into the pmos mirror, on whenever ibias flows
xcopy pbias ibias copy_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32 $ matches xgm_diode
xcopy_res copy_source vss vss sky130_fd_pr__res_high_po w=1 l=8.4 $ matches xgm_res
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ lvt for headroom at 1.62 V, 5 units of 20 uA

* tail diode and its filter
xtail_source tail_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtail_diode tail_ref tail_ref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ the core tail is 28 of these, for swing at ss_hot
xtail_res tail_ref tail_filter vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2M, its noise current into 5 pF gives 3 nV/rtHz at 1 MHz
xtail_cap tail_filter vss sky130_fd_pr__cap_mim_m3_1 w=47.4 l=47.4 $ 4.5 pF, 5 pF with the tail gates joined
xtail_bypass tail_ref window_b tail_filter tail_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lands the filter on the diode through the window, about 1k at ss_hot; off with its gate at vdd
* tail boost replica
* Three more tail diode units at the same density, fed by fifteen more source units, fill the
* filter at 400 uA in all early in the power-up window; the diode alone slewed it for about
* 60 ns after supply-good. The boost runs until the window closes, but its join follows the
* timer and fades out as the timer passes about 0.5 V, so the diode then lands whatever the
* copies' mismatch leaves through the bypass.
xtboost_source tboost_top pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=15 ad=3.48 as=3.48 pd=30.87 ps=30.87 $ 300 uA, fifteen xtail_source units
xtboost_cut tboost_top window_b tboost vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ on the drain side and wide, so its drop leaves the source within 0.2% of fifteen xtail_source units; off once the window closes
xtboost_diode tboost tboost vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.3 nf=3 ad=1.218 as=1.624 pd=9.27 ps=12.36 $ three xtail_diode units
xtboost_join tboost timer tail_filter join_well sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gated by the timer itself, so it fades out as the timer passes about 0.5 V, well before the window closes; a pmos, strong at the top at ss; off once the boost has stopped, with its source below its gate

* tail sequence
* The tail turns on 8 ns after en or a low-to-high change in the high range, once the rf tap
* is near its level, and 10 ns after en or a high-to-low change in the low range. Its gates
* are driven from the diode itself through the start-up and are joined to the filter 55 ns
* later, once the core has settled, so the filter never takes up the gate charge. The rf tap
* is joined to its filter at the same time.
* Each delay is an RC from the complement of its enable, with its capacitor on vdd, so it
* powers up in the just-enabled state, and a reset device recharges it as the enable falls.
xl1_res low_on_b l1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xl1_cap l1 vdd sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.14 pF, 10 ns to the inverter threshold
xl1_reset low_on_b low_on_b l1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode across the resistor, lvt so it lifts l1 past the inverter threshold at 1.62 V
xl1_sense l1 low_late vdd vss vco_inv
xtail_on low_late high_late1 tail_on_b vdd vss vco_nor2
xt_res tail_on_b tdel vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200k
xt_cap tdel vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pF, 55 ns of pre-drive, 52 to 92 ns over the corners
xt_reset_low reset_mid low_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ with xt_reset_high, on while neither delay has run out, so the tail is off; twice 1.5 um, so the pair recharges 0.39 pF within a nanosecond
xt_reset_high tdel high_late1 reset_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xt_reset_low
xt_sense tdel tail_late_slow vdd vss vco_inv

* tail gates: pre-drive from the diode, then the join
* The diode sits near 0.94 V, where a standard device with its body on a rail is off at ss,
* 1.62 V and -40 C (0.8 Mohm for an nmos of 8 um). Every switch at that level is therefore
* an lvt pmos in its own n-well. The join and its dummy switch on sharp edges a gate delay
* apart, so the dummy returns the join's channel charge as it is taken. Their wells sit on a
* node of their own behind 21k, so the charge that their gates couple into the wells kicks
* neither the diode nor the sinks.
xt_sharp_n tail_late_b tail_late_slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of about 0.3 ns into the join's 0.1 pF of gate
xt_sharp_p tail_late_b tail_late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
xt_late_n tail_late tail_late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the same edges into the dummies
xt_late_p tail_late tail_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos
xpre_on tail_ref tail_on_b pre_mid tail_ref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pre-drive, about 2k at ss for 0.5 pF of tail gates
xpre_off pre_mid tail_late vtail pre_mid sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ opens the pre-drive a gate delay after the join closes
xjoin tail_filter tail_late_b vtail join_well sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ join, 420 Ohm at ss and 380 Ohm at ss_hot, so its noise stays under the filter's
xjoin_dummy tail_filter tail_late tail_filter join_well sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ dummy of the join's size, clocked the other way, returns the join's channel charge
xwell_res tail_ref join_well vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21k, no dc current
xwell_cap join_well vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, a kick of about 0.1 V at most
xtail_pull pull_stack tail_on_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the tail off, empties 0.5 pF in about 1 ns; on the vss side, so its gate edge at a restart does not reach the tail gates while the join is still closed
xtail_pull_late vtail tail_late_b pull_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ only once the join has opened, so the pull never drains the filter; on the tail side, so the node between the two never charges from the filter
* sink gates: the diode from en, then the tail's filter
* The sinks take the diode through joins from en, in either range, so the outputs settle before
* the tail starts, and are moved onto the tail gates as the tail's join closes, so that in
* operation they see the filtered bias and not the diode's flicker noise. A restart opens the
* link and puts them back on the diode, so they stay on through a range change.
xsink_res tail_ref sink_ref vss sky130_fd_pr__res_high_po w=1.4 l=1.0 $ 0.5k against the kicks of the switches whose wells sit on the diode node
xsink_join_high sink_ref high_on_b sink_mid sink_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 1k at ss; at 8 um in series with the cut, vgate read 0.57% low 50 ns after en at ss_hot
xsink_join_low sink_ref low_on_b sink_mid sink_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsink_join_high
xsink_cut sink_mid tail_late vsink sink_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ opens as the tail's join closes; matches the joins
xsink_link vtail tail_late_b vsink join_well sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ closes with the tail's join; as wide as the cut, since its own noise reaches the sinks alone
xsink_pull sink_mid high_on_b sink_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off while en is low; through the cut, so it reaches them only once the link and the join have opened and never drains the filter
xsink_pull_low sink_stack low_on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xsink_pull

* rf replica and its filter
* The rf level sits near 0.8 V, too low for a pmos switch, so the switches that pull a node down
* to it are nmos, with the node being pulled on the drain side.
xrf_diode rf_ref rf_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one rf pair unit
* The rf sinks copy the pin rather than the tail diode, whose node dips as the tail gates
* are pre-driven.
xrf_sink rf_ref ibias rf_sink_source vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=3.18 ps=3.18 $ 20 uA, xgm_diode's density
xrf_sink_res rf_sink_source vss vss sky130_fd_pr__res_high_po w=1 l=43 $ 15.5k, 0.31 V as under xgm_diode
xrf_res rf_ref rf_filter vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2M sets the noise floor with 2 pF
xrf_cap rf_filter vdd sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF to vdd, so the pair gate follows vdd
xrf_bypass rf_ref window rf_filter vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fills 2 pF from the replica at power-up

* rf tap sequence
xh1_res high_on_b h1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
xh1_cap h1 vdd sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 0.11 pF, 8 ns of boost
xh1_reset high_on_b high_on_b h1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode across the resistor, as xl1_reset
xh1_sense h1 high_late1 vdd vss vco_inv
xphase1 high_on_b high_late1 boost_high vdd vss vco_nor2

* rf boost replica
* Seven more replica units at the same density pull the tap down from vdd for the first
* 8 ns of the high range, and hold it through the early power-up window, at 140 uA. Their
* gates sense the tap, so they take the sink current over only as the tap nears its level,
* and their sink switches are wide so that the boost's level stays within about 0.4% of the
* small replica's over the corners. The small replica then lands the tap until the join. Early in
* the power-up window the boost also drains the filter, through a pmos that the timer fades out.
xrfboost_diode rfboost vrf vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=7 ad=1.015 as=1.015 pd=9.03 ps=9.03 $ seven xrf_diode units
xrfboost_sink boost_drain ibias boost_sink_source vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=7 ad=0.812 as=1.624 pd=8.4 ps=11.6 $ 140 uA, seven xrf_sink units
xrfboost_res boost_sink_source vss vss sky130_fd_pr__res_high_po w=1 l=5.0 $ a seventh of xrf_sink_res, less for its larger share of contact resistance
xrfsink_high rfboost boost_high boost_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on the drain side and wide, so its drop does not lower the sink current
xrfsink_power rfboost pwr_boost boost_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ or early in the power-up window
xrfjoin_high rfboost boost_high vrf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ joins the boost to the tap with its sink
xrfjoin_power rfboost pwr_boost vrf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xrfjoin_high
xrf_fill rfboost timer rf_filter vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drains the filter into the boost early in the power-up window; gated by the timer, and a pmos, so it is strong at ff where the filter sits near 1.2 V and fades out well before the window closes; hvt, because the boost node rests near vdd and an lvt device leaks into the filter through 2M at ff

* rf tap: at vdd unless enabled in the high range, held by the boost, then joined with the tail
xtap_pull_en vrf en_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lifts 0.57 pF of tap in about 1 ns and holds the pair off unless enabled in the high range; hvt, because a standard pmos leaks 15 nA at ff into the joined filter and lifts it 30 mV through 2M
xtap_pull_range vrf range_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xtap_pull_en
xland_early vrf high_late1 land_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap on the replica from the end of the boost
xland_late land_stack tail_late_b rf_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ until the join
* The pull-ups take en and range through 400k into their own gates, about 3 ns, so that the
* join has opened before they lift the tap.
xtap_en_res en en_late vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400k
xtap_range_res range range_late vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400k
* The tap carries the 2f0 common-mode ripple of L3, 0.1 to 0.2 V peak to peak, which an
* nmos join alone would rectify into the filter; 10k on the tap side takes most of it.
xrf_join_res vrf rf_join_tap vss sky130_fd_pr__res_high_po w=0.35 l=9.5 $ 10k; its 10 nV/rtHz at the tap pushes the high range by about 80 MHz/V, under -125 dBc/Hz
xrf_join rf_filter tail_late rf_join_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ join, 0.6 to 1.6k over the corners beside the 10k; narrow, because its channel charge lifted the filter 0.4 to 0.5% at each closing with 8 um; an nmos alone, because a pmos leaks from the tap at vdd into the filter
xrf_join_high rf_join_mid range_late rf_join_tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high range only; takes range through the pull-ups' 400k, so the tail's join opens first at a range change; matches xrf_join
xrf_join_cap rf_join_tap vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, with the 10k a 2 ns filter, so the 2f0 ripple of the tap does not reach the nmos join and rectify into the filter

* power-up window
* A mirrored copy of the reference current charges the timer, so the window starts only once
* ibias flows. The two fill joins fade out as it passes about 0.5 V, the rf boost ends at
* 0.57 to 0.65 V and the window at 0.77 to 1.40 V (dc sweeps of the two threshold inverters at
* the five corners), so the small replicas land the filters through the bypasses in between.
* The timer is still under 0.6 V at the end of the 300 ns power-up record
* at every corner, so the window outlasts it.
xtimer_source timer pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, a window of several hundred ns
xboost_n pwr_boost timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong n, threshold 0.57 to 0.65 V over the corners
xboost_p pwr_boost timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak p
xwindow_n window timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak n, threshold 0.77 to 1.40 V over the corners
xwindow_p window timer vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong p
xwindow_inv window window_b vdd vss vco_inv

* pair gate bias
* vgate sits 0.35 of the way from a copy of the pin to vdd, so it rises with the supply
* and the pair's drain-to-gate stress at 1.98 V stays below that of a fixed bias. The divider
* is 12k in all, so vgate recovers within a few ns when the core's gates pull on it at start-up.
* Its own pair-density diode stands in for the pin, which must not carry the divider current.
xgate_top vdd vgate vss sky130_fd_pr__res_high_po w=0.35 l=7.15 $ 8.1k, upper leg
xgate_bottom vgate gate_ref vss sky130_fd_pr__res_high_po w=0.35 l=3.45 $ 4.3k, lower leg, 0.35 of vdd less the pin
xgate_diode gate_ref gate_ref gate_source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ one finger of xgm_diode at its density, 50 uA
xgate_res gate_source bias_foot vss sky130_fd_pr__res_high_po w=1 l=16.8 $ 6.2k, twice xgm_res
xbias_on bias_foot ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens this divider and the varactor's when ibias stops; 10 mV at 56 uA
xgate_cap vgate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF

* varactor bias
xvar_top vdd vvar vss sky130_fd_pr__res_high_po w=0.35 l=21.6 $ 22k, vvar near 0.78 vdd centres the varactor on vtune = vdd/2
xvar_bottom vvar bias_foot vss sky130_fd_pr__res_high_po w=0.35 l=78 $ 77k, 18 uA in the divider, so the varactor charge that moves with the swing shifts vvar by a third of what 300k let it
xvar_cap vvar vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF, 5 ns with the divider, so vvar follows the supply up without a copy; the 1 MHz noise passes either way

* bank off-node bias
* A follower from the replica node sources the bank charge at a code step.
xbank_follower vdd ibias vbank vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for a 1 V level, sources 0.15 mA at a step
xbank_load vbank vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1M, under 1 uA of follower bias, so vbank sits about 35 mV higher than with 400k and an opening bank bit swings less far under vss

* rfdrain keep-alive
xkeep ikeep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 20 uA unit

* l3 short drive
* The short's gate follows the range pin through an RC of about 6 ns, so its edge does not
* couple straight into the gate nodes.
xshort_res range rshort vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40k into about 0.15 pF of short gate

.ends vco_bias
