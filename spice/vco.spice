* dual-range lc vco, top level
.include coil_tank.spice
.include coil_rfnr.spice
.include vco_core.spice
.include vco_inv.spice
.include vco_nand2.spice
.include vco_nor2.spice
.include vco_bias.spice

.subckt vco vdd vss ibias en range bank3 bank2 bank1 bank0 vtune outp outn noise_rms=0
xcore vdd vss tankp tankn rfgp rfgn outp outn vtune rshort bank3 bank2 bank1 bank0
+ vtail vsink vgate vvar rfdrain vbank vco_core
xbias vdd vss ibias en range vtail vsink vgate vvar vrf rfdrain vbank rshort vco_bias
xtank tankp tankn vdd coil_tank noise_rms={noise_rms}
xrfnr rfgp rfgn vrf coil_rfnr
xroutes tankp tankn rfgp rfgn rfdrain vss vco_routes
.ends vco

* estimated routes from the core to the coils and the bias block
.subckt vco_routes tankp tankn rfgp rfgn rfdrain vss
ctankp tankp vss 20f
ctankn tankn vss 20f
crfgp rfgp vss 10f
crfgn rfgn vss 10f
crfdrain rfdrain vss 10f
.ends vco_routes
