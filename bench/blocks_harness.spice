* shared block harness: the core with its bias, coils off the tank, tank nodes driven by the bench

vdd vdd 0 {vdd}
vref vref 0 {vdd}
.include host_mirror.spice
xhost vref ibias host_mirror
ven en 0 {vdd}
vb3 bank3 0 {vdd*code3}
vb2 bank2 0 {vdd*code2}
vb1 bank1 0 {vdd*code1}
vb0 bank0 0 {vdd*code0}
vvt vtune 0 {vtune}

xcore vdd 0 tankp tankn rfgp rfgn outp outn vtune range bank3 bank2 bank1 bank0
+ vtail_core vsink vgate vvar rfdrain vbank vco_core
xbias vdd 0 ibias en range vtail vsink vgate vvar vrf rfdrain vbank rshort vco_bias
xrfnr rfgp rfgn vrf_coil coil_rfnr
vrfshift vrf_coil vrf dc 0
xroutes tankp tankn rfgp rfgn rfdrain 0 vco_routes

* divider input load
xdivp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdivn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xroutep outp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrouten outn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
