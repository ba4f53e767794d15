* coil L3 of the rf negative-resistance pair, lumped centre-tapped model
.subckt coil_rfnr p n ct
* halves of 5.6 nH with k = 0.5 give 16.8 nH differential, about 8.4 nH to each gate
rsp p p1 11.22
lp p1 ct 5.6n
rsn n n1 11.22
ln ct n1 5.6n
kpn lp ln 0.5

* parallel loss, sized with the series loss for q = 10.0 at 3.78 and 4.885 GHz
rpp p ct 4573.3
rpn n ct 4573.3
.ends coil_rfnr
