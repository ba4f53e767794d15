* the macro with its host reference, pin drive impedances and divider load
.include host_mirror.spice
* host_current is set to 0 to stop ibias
.param host_current=100u
xhost vref ibias host_mirror current={host_current}

* digital pins through 1 kohm, vtune through 10 kohm
ren en_drive en 1k
rrange range_drive range 1k
rb3 b3_drive bank3 1k
rb2 b2_drive bank2 1k
rb1 b1_drive bank1 1k
rb0 b0_drive bank0 1k
rvt vt_drive vtune 10k

xvco vdd 0 ibias en range bank3 bank2 bank1 bank0 vtune outp outn vco noise_rms={noise_rms}

* divider input load
xdivp 0 outp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdivn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xroutep outp 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrouten outn 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
