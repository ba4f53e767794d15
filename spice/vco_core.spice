* dual-range vco core: gm pair, followers, rf negative-resistance pair, tuning
.subckt vco_core vdd vss tankp tankn rfgp rfgn outp outn vtune rshort bank3 bank2 bank1 bank0
+ vtail vsink vgate vvar rfdrain vbank

* gm pair
xgmp tankp gatep tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ 1.1 mA each in moderate inversion, 12 mS at tt, 8.5 mS at ss_hot
xgmn tankn gaten tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=78 l=0.3 nf=24 ad=11.31 as=12.25 pd=84.96 ps=92.04 $ 28 times the bias block's tail diode

* gate coupling from the followers
xccp gatep outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, several times the wide pair's gate so most of the swing passes
xccn gaten outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrgp gatep vgate vss sky130_fd_pr__res_high_po w=0.35 l=4.4 $ 5.3 kohm
xrgn gaten vgate vss sky130_fd_pr__res_high_po w=0.35 l=4.4

* followers
xfp vdd tankp outp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 0.8 mA, 9 mS into the pair's coupling and the divider load
xfn vdd tankn outn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* push-pull sinks
xsp outp sinkp vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.3 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ 0.8 mA at rest, mirrored from vsink
xsn outn sinkn vss vss sky130_fd_pr__nfet_01v8 w=27 l=0.3 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9
xcsp sinkp tankn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, passes most of the opposite tank swing to the sink gate
xcsn sinkn tankp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrsp sinkp vsink vss sky130_fd_pr__res_high_po w=0.35 l=4.4
xrsn sinkn vsink vss sky130_fd_pr__res_high_po w=0.35 l=4.4

* rf negative-resistance pair, wells on the sources
xrfp rfdrain rfgp tankp tankp sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 $ short channel, 0.26 mA and 1.5 mS at tt
xrfn rfdrain rfgn tankn tankn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8
xcgp rfgp tankp sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35 $ gate-source mim carries the branch capacitance
xcgn rfgn tankn sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35

* drain return held near 0.5 v
xclamp rfdrain rfdrain vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ 0.53 mA of rf pair current holds rfdrain near 0.5 V
xcrd rfdrain vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* l3 short for the low range
xshort rfgp rshort rfgn vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=95.2 ps=99.96 $ low-range loss through the gate mim falls with its on resistance
* fixed tank capacitance, two mirrored halves so each tank node carries one bottom plate
xfixp tankn tankp sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ trim, at its least size once the drawn core set the band
xfixn tankp tankn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* capacitor bank, bit 3
xcap3p0 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n0 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a0 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b0 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p1 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n1 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a1 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b1 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p2 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n2 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a2 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b2 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p3 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n3 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a3 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b3 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p4 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n4 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a4 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b4 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p5 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n5 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a5 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b5 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p6 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n6 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a6 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b6 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap3p7 bit3_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap3n7 bit3_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw3a7 bit3_p gate3 bit3_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw3b7 bit3_n gate3 bit3_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xbias3p bit3_p bias3 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xbias3n bit3_n bias3 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xinv3n fall3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the resistor sets the fall
xfall3 fall3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150k, the gate falls tens of ns after the bias has risen
xinv3p gate3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise, so the switch closes before its bias falls
xlvl3n bias3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the bias falls after the gate has risen and yields to xlvl3p while the gate falls
xlvl3p vbank bank3 bias3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank3 rises, ahead of the gate

* bit 2
xcap2p0 bit2_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap2n0 bit2_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw2a0 bit2_p gate2 bit2_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw2b0 bit2_n gate2 bit2_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap2p1 bit2_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap2n1 bit2_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw2a1 bit2_p gate2 bit2_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw2b1 bit2_n gate2 bit2_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap2p2 bit2_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap2n2 bit2_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw2a2 bit2_p gate2 bit2_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw2b2 bit2_n gate2 bit2_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap2p3 bit2_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap2n3 bit2_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw2a3 bit2_p gate2 bit2_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw2b3 bit2_n gate2 bit2_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xbias2p bit2_p bias2 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xbias2n bit2_n bias2 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xinv2n fall2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the resistor sets the fall
xfall2 fall2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150k, the gate falls tens of ns after the bias has risen
xinv2p gate2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise, so the switch closes before its bias falls
xlvl2n bias2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the bias falls after the gate has risen and yields to xlvl2p while the gate falls
xlvl2p vbank bank2 bias2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank2 rises, ahead of the gate

* bit 1
xcap1p0 bit1_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap1n0 bit1_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw1a0 bit1_p gate1 bit1_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw1b0 bit1_n gate1 bit1_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xcap1p1 bit1_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap1n1 bit1_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw1a1 bit1_p gate1 bit1_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw1b1 bit1_n gate1 bit1_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xbias1p bit1_p bias1 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xbias1n bit1_n bias1 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xinv1n fall1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the resistor sets the fall
xfall1 fall1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150k, the gate falls tens of ns after the bias has risen
xinv1p gate1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise, so the switch closes before its bias falls
xlvl1n bias1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the bias falls after the gate has risen and yields to xlvl1p while the gate falls
xlvl1p vbank bank1 bias1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank1 rises, ahead of the gate

* bit 0
xcap0p0 bit0_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap0n0 bit0_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw0a0 bit0_p gate0 bit0_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw0b0 bit0_n gate0 bit0_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xbias0p bit0_p bias0 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xbias0n bit0_n bias0 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xinv0n fall0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the resistor sets the fall
xfall0 fall0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150k, the gate falls tens of ns after the bias has risen
xinv0p gate0 bank0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise, so the switch closes before its bias falls
xlvl0n bias0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the bias falls after the gate has risen and yields to xlvl0p while the gate falls
xlvl0p vbank bank0 bias0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank0 rises, ahead of the gate

* varactor
xcouplep varp tankp sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, several times the varactor so its span reaches the tank
xcouplen varn tankn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, several times the varactor so its span reaches the tank
xvarp vtune varp vtune vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ span of about 2.4 bank steps at tt
xvarn vtune varn vtune vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ span of about 2.4 bank steps at tt
xgatep varp vvar vss sky130_fd_pr__res_high_po w=0.35 l=64 $ 65 kohm, gate-node loss against poly cap
xgaten varn vvar vss sky130_fd_pr__res_high_po w=0.35 l=64 $ 65 kohm, gate-node loss against poly cap
.ends vco_core
