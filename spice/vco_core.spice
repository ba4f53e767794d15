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

* rf pair drain return
xclamp rfdrain rfdrain vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.19 pd=25.8 ps=28.38 $ diode on the rf pair's current, rfdrain sits at 0.84 to 0.88 V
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
xnot3n clear3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay resistor and one stack gate
xnot3p clear3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdelay3 clear3 late3 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60k, with xhold3 the gate falls 47 ns after bank3 at ff_cold, 56 ns at ss_hot
xhold3 vss late3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=11 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.1 pF gate capacitor, four times a mim of the same area; eight units charge slowest
xedge3n edge3 late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first gain stage on the slow ramp
xedge3p edge3 late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xsharp3n sharp3 edge3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a second gain stage on the slow ramp
xsharp3p sharp3 edge3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdrive3n drive3 sharp3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 8 um rise pfet
xdrive3p drive3 sharp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xinv3n gate3 edge3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the slow edge ramp the gate falls in 0.3 to 1.7 ns, so an opening switch sheds the tank phase it held
xinv3p gate3 edge3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xrise3p gate3 drive3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the 16 bit 3 halves in under 1 ns; a slow rise spends the tank energy in half-on switches
xlvl3p vbank bank3 bias3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank3 rises; wider draws more step current from the vbank follower
xlvl3n bias3 gate3 drop3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, far below the 54k that sets the bit nodes' fall
xlvl3s drop3 clear3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-down as bank3 rises, so it never fights xlvl3p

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
xnot2n clear2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay resistor and one stack gate
xnot2p clear2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdelay2 clear2 late2 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60k, with xhold2 the gate falls 28 ns after bank2 at ff_cold, 34 ns at ss_hot
xhold2 vss late2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=11 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.64 pF, four units charge in a little over half the time of bit 3
xedge2n edge2 late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first gain stage on the slow ramp
xedge2p edge2 late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xsharp2n sharp2 edge2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a second gain stage on the slow ramp
xsharp2p sharp2 edge2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdrive2n drive2 sharp2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 8 um rise pfet
xdrive2p drive2 sharp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xinv2n gate2 edge2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the slow edge ramp the gate falls in 0.3 to 1.7 ns, so an opening switch sheds the tank phase it held
xinv2p gate2 edge2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xrise2p gate2 drive2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the 16 bit 3 halves in under 1 ns; a slow rise spends the tank energy in half-on switches
xlvl2p vbank bank2 bias2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank2 rises; wider draws more step current from the vbank follower
xlvl2n bias2 gate2 drop2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, far below the 54k that sets the bit nodes' fall
xlvl2s drop2 clear2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-down as bank2 rises, so it never fights xlvl2p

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
xnot1n clear1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay resistor and one stack gate
xnot1p clear1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdelay1 clear1 late1 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60k, with xhold1 the gate falls 17 ns after bank1 at ff_cold, 21 ns at ss_hot
xhold1 vss late1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=11 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.37 pF, two units
xedge1n edge1 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first gain stage on the slow ramp
xedge1p edge1 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xsharp1n sharp1 edge1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a second gain stage on the slow ramp
xsharp1p sharp1 edge1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdrive1n drive1 sharp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 8 um rise pfet
xdrive1p drive1 sharp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xinv1n gate1 edge1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the slow edge ramp the gate falls in 0.3 to 1.7 ns, so an opening switch sheds the tank phase it held
xinv1p gate1 edge1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xrise1p gate1 drive1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the 16 bit 3 halves in under 1 ns; a slow rise spends the tank energy in half-on switches
xlvl1p vbank bank1 bias1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank1 rises; wider draws more step current from the vbank follower
xlvl1n bias1 gate1 drop1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, far below the 54k that sets the bit nodes' fall
xlvl1s drop1 clear1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-down as bank1 rises, so it never fights xlvl1p

* bit 0
xcap0p0 bit0_p tankp sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xcap0n0 bit0_n tankn sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 $ 27 fF unit, about 20 fF step
xsw0a0 bit0_p gate0 bit0_n vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ half of a 13 um unit switch
xsw0b0 bit0_n gate0 bit0_p vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=2 ad=0.9425 as=1.885 pd=7.08 ps=14.16 $ mirrored half, equal a and b loading
xbias0p bit0_p bias0 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xbias0n bit0_n bias0 vss sky130_fd_pr__res_high_po w=0.35 l=53 $ 54k, near the distributed loss floor
xnot0n clear0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the delay resistor and one stack gate
xnot0p clear0 bank0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdelay0 clear0 late0 vss sky130_fd_pr__res_high_po w=0.35 l=59 $ 60k, with xhold0 the gate falls 13 ns after bank0 at ff_cold, 16 ns at ss_hot
xhold0 vss late0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=11 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.28 pF, one unit, still longer than its nodes take to lift
xedge0n edge0 late0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, first gain stage on the slow ramp
xedge0p edge0 late0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xsharp0n sharp0 edge0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a second gain stage on the slow ramp
xsharp0p sharp0 edge0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, a centred threshold
xdrive0n drive0 sharp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 8 um rise pfet
xdrive0p drive0 sharp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xinv0n gate0 edge0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on the slow edge ramp the gate falls in 0.3 to 1.7 ns, so an opening switch sheds the tank phase it held
xinv0p gate0 edge0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet, a centred threshold
xrise0p gate0 drive0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lifts the 16 bit 3 halves in under 1 ns; a slow rise spends the tank energy in half-on switches
xlvl0p vbank bank0 bias0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bias as bank0 rises; wider draws more step current from the vbank follower
xlvl0n bias0 gate0 drop0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm, far below the 54k that sets the bit nodes' fall
xlvl0s drop0 clear0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-down as bank0 rises, so it never fights xlvl0p

* varactor
xcouplep varp tankp sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, several times the varactor so its span reaches the tank
xcouplen varn tankn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF, several times the varactor so its span reaches the tank
xvarp vtune varp vtune vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ span of about 2.4 bank steps at tt
xvarn vtune varn vtune vss sky130_fd_pr__nfet_01v8 w=26 l=0.5 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74 $ span of about 2.4 bank steps at tt
xgatep varp vvar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm; its noise reaches the varactor at 1 MHz, and 65 kohm gave -107.5 dBc/Hz at ss_hot against -112.1 now, for the same tank Q
xgaten varn vvar vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xgatep
.ends vco_core
