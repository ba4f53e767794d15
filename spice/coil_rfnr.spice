* coil L3 of the rf negative-resistance pair, lumped centre-tapped model
.subckt coil_rfnr p n ct
* halves of 6.5 nH with k = 0.5 give 19.5 nH differential, about 9.75 nH to each gate
rsp p p1 13.023
lp p1 ct 6.5n
rsn n n1 13.023
ln ct n1 6.5n
kpn lp ln 0.5

* parallel loss, sized with the series loss for q = 10.0 at 3.78 and 4.885 GHz
rpp p ct 5308.3
rpn n ct 5308.3
.ends coil_rfnr
