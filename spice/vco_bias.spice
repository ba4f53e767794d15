.subckt vco_bias vdd vss ibias en range vtail vsink vgate vvar vrf ikeep vbank

* control inputs
xen_n1   en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xen_p1   en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for a centred threshold
xen_n2   en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xen_p2   en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xrange_n1 range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrange_p1 range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
xrange_n2 range_buf range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrange_p2 range_buf range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* rc delays
* Each delay is an RC on an inverter output, sensed by a minimum inverter whose threshold
* sits near vdd/2, so rising and falling delays match at about 0.69 RC.
xrange_r10 range_b range_rc10 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 0.14 pF gives 10 ns
xrange_c10 range_rc10 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.14 pF with gate load for 10 ns
xrange_n10 range_late10 range_rc10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrange_p10 range_late10 range_rc10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n centres the threshold
xrange_n10b range_late10_b range_late10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ edge restore
xrange_p10b range_late10_b range_late10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge restore

* The 30 ns copy is three 10 ns stages in series, so each RC settles fully within the
* shortest range segment and the second edge is timed like the first.
xrange_r20 range_late10 range_rc20 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, second 10 ns stage
xrange_c20 range_rc20 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xrange_c10
xrange_n20 range_late20_b range_rc20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrange_p20 range_late20_b range_rc20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n centres the threshold
xrange_r30 range_late20_b range_rc30 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, third 10 ns stage
xrange_c30 range_rc30 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches xrange_c10
xrange_n30 range_late30 range_rc30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrange_p30 range_late30 range_rc30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n centres the threshold
xrange_n30b range_late30_b range_late30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ edge restore
xrange_p30b range_late30_b range_late30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ edge restore

xen_r12  en_b en_rc12 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 0.17 pF gives 12 ns
xen_c12  en_rc12 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 0.17 pF with gate load for 12 ns
xen_n12  en_late12 en_rc12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xen_p12  en_late12 en_rc12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n centres the threshold

xen_r30  en_b en_rc30 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with 0.43 pF gives 30 ns
xen_c30  en_rc30 vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 0.43 pF for 30 ns
xen_n30  en_late30 en_rc30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xen_p30  en_late30 en_rc30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n centres the threshold

* range edge pulses
* pulse10 = range xor range_late10, pulse30 = range xor range_late30 (aoi22 form)
xpulse10_n1 pulse10 range_buf pulse10_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse10_n2 pulse10_x range_late10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse10_n3 pulse10 range_b pulse10_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse10_n4 pulse10_y range_late10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse10_p1 pulse10_z range_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse10_p2 pulse10_z range_late10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse10_p3 pulse10 range_b pulse10_z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse10_p4 pulse10 range_late10_b pulse10_z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse10_nb pulse10_b pulse10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse10_pb pulse10_b pulse10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

xpulse30_n1 pulse30 range_buf pulse30_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse30_n2 pulse30_x range_late30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse30_n3 pulse30 range_b pulse30_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse30_n4 pulse30_y range_late30_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xpulse30_p1 pulse30_z range_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse30_p2 pulse30_z range_late30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse30_p3 pulse30 range_b pulse30_z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xpulse30_p4 pulse30 range_late30_b pulse30_z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* tail hold, hold = not (en and en_late12 and not pulse10)
xhold_n1 hold en_buf hold_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xhold_n2 hold_x en_late12 hold_y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xhold_n3 hold_y pulse10_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xhold_p1 hold en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xhold_p2 hold en_late12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xhold_p3 hold pulse10_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xrelease_n release hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrelease_p release hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* fast-settle windows
* window_en = en and not en_late30 (nor2 of en_b, en_late30)
xwinen_p1 window_en_x en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwinen_p2 window_en en_late30 window_en_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwinen_n1 window_en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinen_n2 window_en en_late30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinen_nb window_en_b window_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinen_pb window_en_b window_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* range window only counts while enabled, so no boost current flows when en is low
xwinrg_n1 window_range_b pulse30 window_range_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinrg_n2 window_range_x en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinrg_p1 window_range_b pulse30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwinrg_p2 window_range_b en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* window = window_en or window_range
xwin_n1  window window_en_b window_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwin_n2  window_x window_range_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwin_p1  window window_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwin_p2  window window_range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwin_nb  window_b window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwin_pb  window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* rf window = window and range
xwinrf_n1 rf_window_b window rf_window_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinrf_n2 rf_window_x range_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinrf_p1 rf_window_b window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwinrf_p2 rf_window_b range_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xwinrf_nb rf_window rf_window_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xwinrf_pb rf_window rf_window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* rf pair enable, rf_on = en and range
xrfon_n1 rf_on_b en_buf rf_on_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrfon_n2 rf_on_x range_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrfon_p1 rf_on_b en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xrfon_p2 rf_on_b range_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xrfon_nb rf_on rf_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xrfon_pb rf_on rf_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* tail boost enable, tail_boost = window and release
xtboost_n1 tail_boost_b window tail_boost_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xtboost_n2 tail_boost_x release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xtboost_p1 tail_boost_b window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xtboost_p2 tail_boost_b release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic
xtboost_nb tail_boost tail_boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic minimum
xtboost_pb tail_boost tail_boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic

* gm replica on the reference pin
* The bench current flows here at all times, so ibias never floats and the replica needs
* no vdd headroom (it sits near 1.45 V, which a pmos source could not reach at 1.62 V).
xgm_diode ibias ibias gm_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one unit of the core pair
xgm_res  gm_source vss vss sky130_fd_pr__res_high_po w=1 l=9.6 $ 3.5k, 0.35 V at 100 uA
xgate_res ibias vgate vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 10k isolates the pin from bank kickback

* reference copy into the pmos mirror
xcopy    copy_drain ibias copy_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches xgm_diode
xcopy_res copy_source vss vss sky130_fd_pr__res_high_po w=1 l=9.6 $ matches xgm_res
xcopy_sw pbias en_buf copy_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode switch, low drop at 100 uA
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ lvt for headroom at 1.62 V, 5 units of 20 uA
xpbias_off pbias en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off

* tail diode (also vsink)
xsink_source vsink pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtail_diode vsink vsink vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one unit of the core tail
xsink_off vsink en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds vsink at 0 V when off

* tail filter and hold
xtail_sw_n vsink release tail_switch vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, the node sits near 0.9 V
xtail_sw_p vsink hold tail_switch vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35
xtail_res tail_switch vtail vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500k, 210 kHz corner with 1.5 pF
xtail_bypass_n tail_switch window vtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorts xtail_res in the window
xtail_bypass_p tail_switch window_b vtail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos half, lvt minimum l is 0.35
xtail_cap vtail vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF plus 0.5 pF of tail gates
xtail_pull vtail hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 1.5 pF in about 1 ns

* tail boost
* From release to the end of the window a boost replica of four tail units and four 100 uA
* sources is joined to vtail, so it charges without draining vsink. The replica gates sense
* vtail itself, so the whole 400 uA charges vtail until it nears its final value. The
* replica is powered down about 0.5 ns after the join opens, to avoid kicking vtail.
xtpower_res tail_boost_b tail_power_b vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k on a gate gives the 0.5 ns lag
xtboost_source1 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source2 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source3 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_source4 tboost_source_d pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=5 ad=2.32 as=2.32 pd=20.58 ps=20.58 $ 100 uA, matches xpbias_diode
xtboost_power tboost tail_power_b tboost_source_d vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode switch for 400 uA
xtboost_diode1 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xtail_diode
xtboost_diode2 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xtail_diode
xtboost_diode3 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xtail_diode
xtboost_diode4 tboost vtail vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches xtail_diode
xtboost_join_n tboost tail_boost vtail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 mA charging current, not lvt because of off leakage
xtboost_join_p tboost tail_boost_b vtail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pmos half, charge roughly cancels the nmos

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

* bank off-node bias, placeholder tied to vgate
xbank_res vgate vbank vss sky130_fd_pr__res_high_po w=0.35 l=1 $ placeholder

.ends vco_bias
