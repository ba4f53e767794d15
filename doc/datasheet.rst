Dual-range LC VCO, SKY130
=========================

The macro is an LC voltage-controlled oscillator for the 2.4 GHz ISM and DECT radio of a
wireless microcontroller. It runs at twice the channel frequency ahead of a divide-by-two
quadrature LO: 4.80 to 4.97 GHz in the high range, where an RF negative-resistance pair and its
own coil (L3) join the tank, and 3.74 to 3.82 GHz in the low range, where L3 is shorted. A
4-bit switched MIM bank sets the coarse frequency and an AC-coupled nfet_01v8 varactor pair
the fine frequency. The core is a buffer-feedback oscillator: nfet followers drive the gates
of a cross-coupled pair through MIM coupling and feed the divider from the same outputs. The
tank coil (4 nH differential) and L3 (16.8 nH differential) are lumped models with a Q of 10
and are placed outside the drawn core.

The drawn core (vco_core) is 125.9 x 252.7 um. The bias block (vco_bias) is a schematic.

.. image:: vco_core_layout.png
   :width: 45%

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, 0 V
     - supply and ground
   * - ibias
     - input
     - 100 uA into the pin, which sits at 1.12 to 1.25 V
     - bias reference from the host's pfet mirror, which needs 0.3 V of headroom
   * - en
     - input
     - CMOS, vdd domain
     - 1 enables the core, which starts within 100 ns; 0 with ibias flowing is standby, with
       the bias settled
   * - range
     - input
     - CMOS
     - 1 selects the high range
   * - bank3 .. bank0
     - input
     - CMOS
     - coarse code, the frequency rises with the code
   * - vtune
     - input
     - 0 V to vdd
     - fine tuning, the frequency rises with vtune
   * - outp, outn
     - output
     - follower outputs near 0.9 V
     - differential output into the divider's input load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Process
     - tt, ss and ff with the matching resistor and capacitor corners
   * - Output load
     - the divider's input, two nfet_01v8 gates of W = 10 um and 9 fF of wiring a side
   * - vtune source
     - 10 kohm or less

Pin states and currents
-----------------------

The bias block's reference path and both of its filters run whenever ibias flows, so the core
starts from settled bias levels after any time in standby. With ibias stopped every branch is
off. A power-up window, timed from the reference current, fills the filters when ibias first
flows: boost copies of the two diodes fill them early in the window and the diodes then land
them, so the core reaches 90% of its settled swing 6 to 22 ns after the supply reaches 1.62 V
with en tied high and a 100 ns supply ramp (powerup bench).

.. list-table::
   :header-rows: 1

   * - ibias
     - en
     - range
     - What runs
     - Current from vdd
   * - flowing
     - 1
     - 1
     - core with the RF pair and L3, bias
     - 11.2 mW at tt in all, see the corner figures
   * - flowing
     - 1
     - 0
     - core with L3 shorted, bias
     - 9.6 mW at tt in all
   * - flowing
     - 0
     - either
     - reference path, filters, vgate, vvar and vbank (standby)
     - 289 uA at tt, 244 to 360 uA over the corners
   * - stopped
     - either
     - either
     - nothing
     - leakage, 2.6 uA at ff and 85 C, under 0.04 uA at the other corners, at code 8 and
       vtune vdd/2

The standby and leakage currents come from the standby bench (`signoff sim` at each corner,
extracted core, ibias stopped by setting the host's reference to zero), which has no row.

Sources of the figures
----------------------

Every figure below names where it comes from. "Extracted" means the whole macro simulated in
ngspice with the drawn core extracted by Magic (capacitance only), the schematic bias block and
the lumped coils. "Model" means the Python behavioural model in model/, whose parameters come
from simulations of the same extracted netlist at the same corner. The phase noise is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient analysis.

Tuning
------

.. image:: tuning_curves.png

Tuning curves at tt (model, from the clean-clone CI run of commit 2416301), every code of both ranges
against vtune. The shaded band is the
range's specification and the red points are the extracted transistors' own oscillation at
code 0 with vtune at 0 V and at code 15 with vtune at vdd.

Corner figures
--------------

Start-up (from en, to 90% of the final swing), peak differential swing into the divider load
and supply power are from the extracted start-up benches, at code 0 with vtune at 0 V and at
code 15 with vtune at vdd (the worse of the two). The phase noise is the model's estimate at
the worst in-band code. All are from the clean-clone CI run of commit 2416301. The band edges, the other
rows and their margins are in the README's results table.

.. include:: datasheet_corners.rst

Phase noise
-----------

.. image:: phase_noise.png

Phase noise against offset at tt (model, clean-clone CI run of commit 2416301), high range at
its worst in-band code, with each term of the sum.

The estimate fails the specification's -100 dBc/Hz at ss_hot, where it reads -98.6 dBc/Hz at
code 15 with vtune at 0.68 V; it reads -100.4 at tt, -101.0 at ss, -100.3 at ff and -101.6
dBc/Hz at ff_cold. At ss_hot the sinks' own noise gives -102.5 dBc/Hz, the core devices -105.8
and the tail's own noise -107.5. The stretch goal of -106 dBc/Hz at tt is missed by 5.6 dB.

The estimate adds the terms below. Noise that enters the tank is weighted by the impulse
sensitivity function (ISF) of "A General Theory of Phase Noise in Electrical Oscillators"
(Hajimiri and Lee), L = 10 log(Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi df)^2)), with q_max the
tank's differential capacitance times its differential peak voltage. Low-frequency noise on a
bias node, or a device's own low-frequency noise referred to the bias node that sets its
current, enters as narrowband frequency modulation, L = 10 log((K v_n)^2 / (2 df^2)), with K
the frequency pushing of that node (df/dV).

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - tank coil
     - the coil's own loss (4kT times its parallel conductance at the oscillation frequency)
   * - core devices
     - the differential noise current at the tank from .noise at the bias point, with the tank
       coil made noiseless
   * - push vtail, vsink, vgate, vvar, vbank, vrf, vtune
     - the node's .noise density at the bias point, at the core's pin, times its pushing
   * - tail own, pair own
     - the noise of the tail device, and of the gm pair and its gate resistors, referred to
       vtail and vgate through the tail node, times that pushing
   * - sinks own
     - each sink's noise and its gate resistor's, referred to vsink through its own output,
       times half the pushing of vsink
   * - varactor gates
     - the noise of the varactor's gate resistors and of its own devices at each gate node,
       times half the pushing of vvar
   * - tail 2f0
     - the tail's noise near twice the oscillation frequency, from both sidebands, times the
       frequency deviation per volt that a tone there on the tail gate leaves

The ISF comes from one transient of the extracted macro at code 10 with vtune at vdd/2, into
whose tank a charge of 20 fC (about 3% of the tank's peak charge) is injected at 16 phases,
2.5 ns apart, and it is normalised to the model's tank charge at that setting. Only its rms
value is used. The differential low-frequency noise at the tank (mostly the gm pair's flicker
noise) is not up-converted at first order, because the core is symmetric about its tank axis;
the low-frequency noise that moves the frequency is common-mode, and each source of it is
counted through the pushing of the node it acts on.

The pushing gains in the sum come from steady transistor runs (24 ns, frequency read over the
last 12 ns) with each node raised by 10 mV through a source between vco_bias and the core, at
the worst in-band code and vtune. That point is found with the model's own pushing, from the
change of the active part's admittance at its three drive amplitudes (vvar and vbank from the
varactor's and the bits' tables at the raised level), with the amplitude free to follow. The
tail's near-2f0 gain comes from one 60 ns transient at code 10 with two 10 mV tones on the tail
gate, 100 MHz above and 140 MHz below twice the frequency that the ISF run measured. Noise
sources that share a node (the tail filter and its join reach both vtail and vsink) are
added as if independent, which overstates their sum where the two pushings have opposite signs.
The supply of the testbench is ideal, so supply noise is not in the sum; the model prints the
level that 1 nV/rtHz of supply noise at 1 MHz would give.
