* stress parser case for test_measure.py

.subckt bias_cell a b
XM1 a b c d sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends bias_cell

.SUBCKT vco_core outp outn vdd vss ctrl
* cross-coupled pair
XM1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 $ sized for start-up gain
xm2 outn outp
+ tailb vss
+ sky130_fd_pr__nfet_01v8_lvt L = 0.15 W = 10 ; continued over three lines
* XM7 outp nowhere tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM3 pdrain ctrl vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.35 W=4
XM9 hv1 hv2 hv3 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XC1 outp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XR1 tail vss vss sky130_fd_pr__res_high_po_0p35 L=2
Xbias outp outn bias_cell
.ends vco_core

.subckt junction_cell nd ng pd pg pw
XN1 nd ng nsrc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
XP1 pd pg psrc pw sky130_fd_pr__pfet_01v8_lvt L=0.15 W=2
.ends junction_cell

.subckt latch_cell a b c d
XL1 a b c d sky130_fd_pr__special_nfet_latch L=0.15 W=0.21
.ends latch_cell
