* tank coil L1, lumped centre-tapped model
.subckt coil_tank p n ct noise_rms=0
* halves of 1.333 nH with k = 0.5 give 4 nH differential
rsp p p1 2.6714
lp p1 ct 1.3333n
rsn n n1 2.6714
ln ct n1 1.3333n
kpn lp ln 0.5

* parallel loss, sized with the series loss for q = 10.0 at 3.78 and 4.885 GHz
rpp p ct 1088.9
rpn n ct 1088.9

* Thermal noise of the tank in transient, where ngspice resistors are silent. noise_rms is its
* rms current in a 20 GHz band, and stays 0 outside the benches that start from noise.
inoise p n dc 0 trrandom(2 25p 0 {noise_rms} 0)
.ends coil_tank
