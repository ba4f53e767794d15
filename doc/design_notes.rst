Design notes
============

Each note records a failure met while the first transistor-level cut was brought up, with its
cause and the fix. Figures are from the schematic at tt unless a note says otherwise.

RF pair cannot rely on its own gate capacitance
-----------------------------------------------

A pfet_01v8_hvt of W = 106 um and L = 1 um gives the 0.6 pF Cgs of the first plan. Driven from
its source with 4.75 nH on the gate at 0.19 mA, it shows -21 Ohm in series with the branch at
4.9 GHz. With the channel split into four series segments of 0.25 um, which mimics the charge
that cannot follow at ten times fT, the same branch shows +17 Ohm. The kit cards are
quasi-static, so only the split device shows the loss. The pair is now a short-channel
pfet_01v8 (W = 10 um, L = 0.15 um) with a 0.22 pF cap_mim_m3_1 from gate to source, so that
almost all of the branch capacitance has no channel resistance in series.

The MIM does not collapse when the pair is off, as the gate capacitance of the first plan did.
In the low range the L3 short puts it on the tank as a fixed capacitance, so the high range
needs a larger coil. L3 is 19.5 nH differential instead of about 9.5 nH, which was found by
sweeping its halves until the two ranges land at the same bank settings.

RF pair drain stress
--------------------

With the drains on vss, a tank peak of vdd + 0.55 V at ff puts 2.5 V across the pair's channel
in both ranges. The drains now return to a node (rfdrain) held by a diode-connected
nfet_01v8 of W = 20 um, bypassed by a 0.8 pF MIM and kept alive by 20 uA from the bias when
the pair is off. It sits near 0.8 V, so the channel sees at most about 1.7 V.

Tail in triode with a 1.0 V gate bias
-------------------------------------

With the pair gates at 1.0 V the W = 12 um devices need about 0.87 V of Vgs at 1 mA, so the
tail node sat at 0.13 V with the tail in triode, and the high-range swing was 0.42 V
differential. The gate bias is now a replica, a gm unit diode plus 3.5 kOhm at 100 uA. The
narrow single-finger replica sets vgate near 1.43 V at tt, higher than the plan's 1.0 V, which
leaves the tail node near 0.55 V.

Low-range loss in the L3 short
------------------------------

With a W = 20 um short, the gate MIM reaches AC ground through half the switch resistance, and
the low-range tank fell to 444 Ohm differential (1065 Ohm for L1 alone). A W = 80 um short
brings it to 780 Ohm. Its off capacitance lowers the high range by about 2%, which the bank
absorbs.

Second tran of a deck starts from a wrong state
-----------------------------------------------

The start-up decks ran code 0 and then code 15 by altering the pin sources between two tran
commands. The second run started with the tank near -0.9 V and showed 3.9 V across an off bank
switch in its first 40 ps. A reset before each run clears the state, and the alters are made
after it.

En delays powered up as if enabled long ago
-------------------------------------------

With vdd ramped from 0 to 1.8 V in 100 ns and en tied to vdd through 1 kOhm, the macro drew
1.4 mA and did not oscillate 155 ns after the ramp (vtail 0.28 V, vrf 1.72 V). The en delays
were fed from en_b with their capacitors on vss, so the capacitors came up at 0 V, which the
logic reads as enabled long ago. The tail hold released at once, the 30 ns bypass window never
opened, and vtail and vrf settled through their 0.6 us and 5 us filters. A 20 ns low pulse on
en failed the same way, because the 30 ns capacitor recharged only to about 0.4 vdd in 20 ns.

The en delay capacitors now return to vdd, so they power up in the just-enabled state, and a
pfet on each recharges it within a nanosecond while en is low. A capacitor fed through its
resistor lags a rising vdd by RC times the ramp rate, which for the former 30 ns stage (RC near
43 ns) was 0.77 V at tt and would have shut the window almost as soon as the ramp ended. The
delay is therefore a chain of 5, 7 and 18 ns stages. Only the 5 ns stage faces the ramp, with a
lag near 0.15 V, and each later stage is fed from logic that tracks vdd and starts timing when
the stage before it ends.

Bank step pulled vgate down
---------------------------

The bank's off nodes were tied to vgate. A step from code 0 to 15 charges about 0.75 pF of bit
nodes through the 54 kOhm bias resistors, which would have pulled vgate down by about 0.7 V for
20 ns and stopped the core. vbank now comes from an nfet_01v8_lvt follower on the replica node
with a 2 uA load, and it alone dips at a step.

Loop gain near one at the slow hot corner
-----------------------------------------

The first cut did not start at ss, 1.62 V, 85 C. The loopgain bench (the core's negative
conductance over the tank's loss at the frequency where the tank admittance is real, gm pair
on against held off) gave 0.95 to 1.37 there. The W = 12 um pair ran near 0.2 V of overdrive
and gave about 4 mS a device, the follower lagged 41 degrees at 5.3 GHz, and the low-range tank
was about 560 Ohm at code 0. The pair is now W = 48 um, so it works in moderate inversion near
9 mS a device at ss_hot. The followers are W = 40 um at 0.8 mA, the gate coupling MIMs
14 x 14 um so that the wider pair's gate still takes most of the follower swing, and the sink
coupling MIMs 8.5 x 8.5 um. Each of these moved the ss_hot loop gain by 0.1 to 0.3, and
together they brought it above 2 on the schematic.

Tuning ratio too small for the corner spread
--------------------------------------------

The wider devices added fixed capacitance, and the schematic's band fell to a ratio near 1.12
per range against the 1.19 that the corner spread needs. The fixed MIMs were cut, and the bank
unit grew to 3.55 x 3.55 um with its switches to W = 6.5 um. The varactor step over span was
then 0.63 to 0.69 by a small-signal sweep of every code at tt, against at most 0.5, so the
varactor is now W = 26 um with a 10.5 x 10.5 um coupling MIM, which gives 0.40 to 0.44.

Note that the transistor frequency runs 4 to 8% above the small-signal resonance of the same
code, more at code 15 than at code 0, because the pair, follower and varactor capacitances fall
at large swing. The band was therefore set from the 30 ns edge transients, not from AC runs.

Bank unit plates smaller than 5 um
----------------------------------

The plan asked for bank unit plates of at least 5 um a side so that the MIM edge term would not
raise the step over span at cap high. With the 4 nH tank coil a 5 um unit would be a step of
about 36 fF a side, twice the least significant step that the band needs, so the unit stays at
3.55 um. The step over span of 0.44 at tt leaves room for the MIM's growth at cap high.

Pair stress at 1.98 V
---------------------

With the wider pair and a 2.1 mA tail the tank swung 0.75 V a side at ff, 1.98 V, -40 C, and
the pair's drain-to-gate voltage reached 2.31 V against the 2.2 V row. The pair gate bias now
sits two fifths of the way from the ibias pin to vdd (80 kOhm and 120 kOhm), so it rises with
the supply and takes the pair's gate and source up with it. At first the divider was switched
off with en, and the start-up at ff with -40 C still showed 2.37 V, because vgate recovered from
the en step through the divider with a 50 ns time constant while the core reached full swing in
20 ns. The divider now stays on while en is low (about 4 uA) with a 0.25 pF filter, and the
tail is 66 units of the 27 um reference instead of 75.

ibias pin too high for a host mirror
------------------------------------

The gm replica on the pin was one narrow finger at 100 uA, four times the current density of the
core pair, so the pin sat near 1.43 V. The replica is now W = 4 um at the pair's density with
3.1 kOhm below it, which puts the pin at 1.25 V at ss and leaves the host's pfet mirror 0.37 V
at 1.62 V.

First drawn core too slow
-------------------------

The first layout placed every device in one row below the bank and joined them through a
channel with a track for each net. It extracted 1608 fF of wiring, with about 100 fF on each
bank bit 3 node and 137 fF on each tank net, and the extracted core ran at 3.74 to 4.29 GHz in
the high range at tt against 4.29 to 5.39 GHz for the schematic. The core was redrawn on a tank
spine with each bank unit as one row across it (876 fF in all). The extracted core still sat
3 to 5% low, so the fixed MIMs went to their least size and L3 went from 19.5 to 16.8 nH, which
moved the high range up against the low range.

RF pair share fell with the shorter L3
--------------------------------------

With L3 at 19.5 nH and the pair at W = 16 um the rfnr_admittance bench showed the pair
cancelling 0.55 to 0.89 of the L3 branch's loss at 4.9 GHz at tt, ss and ff with -40 C. Cutting
L3 to 16.8 nH to re-centre the extracted high range moved the branch away from its series
resonance, and the share at 4.9 GHz fell to 0.11 to 0.24. At ss_hot and ff the gate node
resonates with the L3 short's off capacitance inside the band, so the branch's own loss nearly
vanishes and the share is not defined. The high range still starts at every corner with a loop
gain of at least 2.26 on the extracted core. Raising the share needs a smaller L3 short or a
larger pair current, and is not done.

Tail bias noise set the phase noise
-----------------------------------

The first run of the model bench put the phase noise at 1 MHz at -90 to -92 dBc/Hz at tt,
ss_hot and ff_cold, more than 10 dB short of the specification. Nearly all of it was the
pushing term of vtail: the model finds -1.4 to -1.8 GHz/V from the tail gate, and the tail
filter (500 kohm into 1.5 pF) left about 20 nV/rtHz of its resistor's noise at 1 MHz. The
filter is now 2 Mohm into 4.5 pF of MIM plus the tail gates, which leaves about 3 nV/rtHz, and
the vtail term fell by about 16 dB. The start-up at ss_hot grew from 46.5 to 56.2 ns because
the boost now charges 5 pF (`signoff sim` of startup_high at ss_hot), and the start-up after
an en pulse at ss from 33 to 45 ns (powerup at ss). The time constant of the filter is now
about 10 us, so a residual error that the boost leaves on vtail settles that slowly.

The first clean-clone CI run with the new filter then missed bank_step_swing at ss_hot
(398.5 mV against at least 400 mV), and the swing at ss fell from 679 to 632 mV in the high
range. The boost replica of four tail units charged the 5 pF at 400 uA and was still 41 mV
short of the diode's voltage when its window closed, about 45 ns after en, and the 10 us filter
kept vtail there for the rest of every run. The boost is now twelve units with twelve 100 uA
sources (1.2 mA), with its join switches and cascode three times as wide. That charges vtail
within about 10 ns of the release, but the replica still lands it about 40 mV under the
diode's level (0.884 against 0.923 V at ss_hot), as the four-unit boost did, and bank_step_swing
read 401.2 mV at ss_hot. The tail diode in vco_bias (and each boost unit with it) is now
W = 2.8 um instead of 3 um, so the core's tail is 28 times the diode instead of 26. With that
the bank step reads 438 mV at ss_hot, the power at tt is 10.2 mW and the stress at ff in the
low range 2.06 V (`signoff sim` runs of bankstep at ss_hot, startup_high at tt and startup_low
at ff).

Model describing function between its amplitudes
--------------------------------------------------

The model took the active part's admittance between its three drive amplitudes (0.5, 1.0
and 1.5 V) on a parabola. The admittance of a limiting pair falls roughly as 1/A, and at
5.4 GHz and 1.33 V on the extracted core at ff_cold the parabola read -807 uS against -877 uS
from a run at that amplitude, so the model's amplitude at the top of the high range was 0.16 V
low and its frequency 1.04% below the transistors'. The model now interpolates the
fundamental current (the admittance times the amplitude), which is nearly straight, and the
same point reads -876 uS. The passive blocks, first driven at 4.3 GHz with their loss scaled as
the square of frequency, are now driven at 3.7 and 5.2 GHz, because the off bank bits and the
varactor lose less at 5.4 GHz than that scaling gave (7.1 against 9.8 uS for bit 3).

RF branch resonance inside the high range
-----------------------------------------

The active part of the core, driven on the tank with L3 in place, changes its capacitance by
about 70 fF between 3.9 and 4.4 GHz at ff_cold, because the L3 branch's series resonance
lies just below the high range. With four drive frequencies across the range the model's
code 0 frequency at ss_hot was 6.7% below the transistors'. The drive frequencies are now
0.25 GHz apart from 3.9 to 5.65 GHz (five from 3.1 to 4.5 GHz in the low range), with a cubic
through the four nearest points.

CI time over its aim
--------------------

A clean-clone CI run of an earlier state of this work took 2812 s on 8 cores, over the
30-minute aim; it had the model but neither KLU nor the step limits below, and its commit was
lost when the machine it ran on was shut down. Runs of one
bench at a time at tt on this machine, with other benches sharing its cores, show where the
time goes: the six function runs at tt (300 ns at steps of 2 ps, tt and five mismatch samples)
took 160 minutes of CPU and 28.6 minutes of wall time, the model bench 42.5 minutes of CPU and
20.5 minutes of wall time, one bank-step deck more than 21 minutes of CPU (it ran past the
30-minute limit of `signoff sim` while 13 runs shared the 8 cores), and a start-up or edge
deck 4 to 5 minutes. A step of the whole macro costs about 10 ms of one core, about 70% of
it in loading the 438 transistors of the extracted core and the schematic bias block (ngspice's
rusage of a 5 ns reference run). The tank's noise source adds about 60% more steps at a 5 ps
limit (12806 steps in the first 40 ns of the bank-step deck against 8000), about three for
each of its 25 ps samples, as if each sample were a breakpoint; a longer sample was not tried,
because it would change the start-up benches' seed.

Three changes were tried:

1. KLU for both configurations, and steps of at most 10 ps in the start-up and power-up
   benches, 5 ps in the bank-step bench and 10 ps in the function bench away from tt (earlier
   in the same work, before a clean-clone CI run measured them).
2. The model's reference runs last 16 ns and read the last 6 ns (25 and 8 ns before); the
   driven runs read 6 cycles after their 3 ns settling (8 before); and the tables that the
   balance needs go first, so that the balance and the tuning curves are worked out while the
   ISF and the reference runs go on, and the pushing runs are queued behind them instead of
   after the last reference result.
   At tt the reference frequencies moved by at most 0.3 MHz when read from the same records.
   At ss_hot and ff_cold (`signoff sim` runs) the overlap and the phase noise matched the
   earlier CI run's figures to the tenth, and the frequency error moved by 0.01 and 0.03
   points. A settling of 2 ns was tried too and not kept: at 3.9 GHz, just
   above the L3 branch's series resonance, the two halves of the window then differed by 16%.
3. The function bench runs 212 ns instead of the plan's 300 ns (232 ns since the filter rows,
   which read 50 ns after en falls): each range lasts 55 to 60 ns
   and en is low for the last 32 ns. At ss and ss_hot the restart after a range change takes
   up to 35 ns, which leaves 10 ns before the 15 ns window in which the frequency and swing
   are read. The low range's frequency still drifts down by about 0.1 MHz/ns at the end of
   its segment (the tail filter's time constant is about 10 us), so it is now read about
   5 MHz higher, nearer the band's upper edge: the least band margin at tt fell from 13.0 to
   8.2 MHz (sample 3, `signoff sim` of function at tt). The off current is read 20 ns after
   en falls, and is 17 uA there against 7 uA 50 ns later; no row judges it.

The CI run that the README names gives the wall time after these changes.

Start-up judged against the settled swing
-----------------------------------------

The start-up post took the final swing from the last 10 ns of its own record. vtail is
filtered by 2 Mohm into 5 pF (about 10 us), and the boost replica lands it 24 to 42 mV under
the tail diode, so at ss_hot the low range at code 0 swung 567 mV at 150 ns against 693 mV
with the bias settled, and the 43.5 ns that the post read was not a start-up to 90% of the
final swing. Each start-up deck now runs a settled reference of the same code, vtune and
corner first (en high from the operating point, kicked by a 0.3 ns current pulse on the
outputs, 40 ns), and the post times the start-up to 90% of the reference's swing. A start-up
record whose last 10 ns differ from the reference by more than 2% reads 1000 ns with a note,
and the power row reads the reference's supply current. The power-up bench has the same
reference. With the present bias the start-up rows therefore read 1000 ns wherever vtail has
not crept back within the record, which signoff/pending lists.

Bias rebuilt to settle by construction, not kept
------------------------------------------------

A vco_bias of 58 to 60 transistors was designed and run at tt, ss, ss_hot, ff and ff_cold
(`signoff sim` of startup_high and startup_low, fourteen versions) and is not in the design.
Its parts that worked: the low-density pfet mirror (20 fingers of 5 uA, so a source keeps its
current within 0.15 V of vdd), vgate as a pair-density diode over 4.3 kOhm (about 1.26 V at
tt, one pair Vgs over a 0.43 V tail node at any supply), vvar taken from the ibias pin through
20 kOhm (already settled at en, because the pin is fed while en is low), vrf from a replica fed
by a copy of the tail diode, and timers whose capacitors return to vdd and are discharged by
copies of the tail diode's current, so they start only once the reference flows. Three findings
stopped it:

- The filter must stay. .noise of the bias alone puts the tail diode's own node at 50 nV/rtHz
  at 1 MHz (flicker), against 3.1 nV/rtHz on the 2 Mohm and 5 pF filter, so vtail cannot simply
  be the diode.
- A fast charge by copies of the tail diode does not land on it. The kit's threshold depends on
  the total width, so twelve 2.8 um fingers at twelve times the current sat 29 mV under one
  2.8 um finger, and copies trimmed to land at tt missed by -9 mV at ss and +48 mV at ff.
  Joining the filter to the tail diode afterwards settles with a time constant of the 5 pF over
  the diode's 0.7 to 1 mS, 7 to 15 ns, so the residue was not within 1% before the start-up.
- Any lvt switch on the filter leaks across the 2 Mohm: an off nfet_01v8_lvt of W = 10 um
  held vtail 30 mV under vsink. Switches on that node must be standard threshold.

An earlier version of this note said that signoff's ng_nomodcheck hid a pfet_01v8_lvt of
W = 3.2 um in two fingers of L = 0.5 um with a negative saturation velocity. That was wrong.
signoff, like the kit's own start-up file, sets ngbehavior=hsa, which picks a bin by the width
per finger, and under it that size is valid. The plain ngspice run that stopped on it had no
hsa, so it picked the bin by the total width, and it fails the model check even for the core's
gm pair (nfet_01v8, W = 48 um in 24 fingers). Sizes are now checked in plain ngspice with
`set ngbehavior=hsa` and without ng_nomodcheck.

L3 short driven through an RC
-----------------------------

At the low-to-high range change the short's gate was the range pin itself, and its edge
coupled through the 80 um device into rfgp and rfgn, which reached vdd + 0.73 V at ff_cold for
about 0.7 ns. The short's gate (the core's port rshort) now follows range_buf through 40 kOhm
into its own gate capacitance, about 6 ns. The stress post now also reads the forward bias of
every source and drain against its body on the function, bank-step, power-up and start-up
records.

Tank noise seed
---------------

The tank noise source takes its rms current as noise_rms. ngspice keeps the first `.option
seed` of a deck and signoff writes its own before the deck, so each deck with tank noise
states `.option seed=1`: a hand run repeats signoff's nominal draw and the mismatch samples
keep their own seeds.

Bias that keeps its filters settled
-----------------------------------

vco_bias now runs its reference path whenever ibias flows, and en gates the core through
joins, so neither filter (vtail: 2 Mohm into 5 pF, vrf: 2 Mohm into 2 pF) leaves its level at
an en, range or code event. It held 78 transistors with its gate cells, against the plan's
about 60 and at most 80, held 80 after the power-up fill (Power-up slewed by the diodes), and
holds 81 since the sinks were moved onto the tail's filter (Sink bias carried the tail diode's
noise), one over the plan's limit.
The design went through the failures below, each found in `signoff sim` runs of startup_high
and startup_low at the five corners on the extracted core.

- Mid-rail switches at ss and -40 C. The tail diode sits near 0.94 V. With vdd at 1.62 V an
  nfet_01v8 of 8 um with its body on vss measures 0.81 Mohm there and a pfet_01v8 of 17 um
  with its body on vdd 0.25 Mohm (operating points in plain ngspice), so the first pre-drive
  and join barely conducted and the tail came up over 100 ns. Every switch at that level is
  now a pfet_01v8_lvt in its own n-well (0.84 kOhm for 17 um by 0.35 um at ss and -40 C).
- RF sinks on the tail diode. The pre-drive pulls the tail diode's node down for a few ns,
  and the replica sinks mirrored from it let the tap rise by 0.1 V. The rf sinks now copy
  the ibias pin, which nothing in the bias disturbs.
- Boost replica off its level. Seven replica units pulled the tap down and held it, but they
  landed it 5 to 13 mV from the small replica over the corners, and that offset went into the
  filter at the join. The boost now only pulls the tap down for 8 ns, and the small replica
  lands it until the join. Most of that offset came from the 2 um sink switches, whose drop
  lowered the boost's sink current; at 10 um the boost sits within 0.4% of the small replica
  (operating points at the five corners), which lets it hold the tap and fill the rf filter
  through the power-up boost phase (Power-up slewed by the diodes).
- Leakage from the tap pull-up. A standard pfet with its gate on vdd leaked about 15 nA at ff
  from the tap into the joined filter and lifted vrf's settled level 31 mV above its standby
  level through 2 Mohm. The pull-ups are hvt.
- Charge kicked by the join. The join's channel (34 um by 0.35 um) and its gate edge moved
  the tail gates by 20 to 40 mV for about a nanosecond, enough to lift the swing at ff_cold by
  3% and the L3 short's drain-to-source stress from 2.14 to 2.27 V, or to drop the swing at ss
  below 90% of its settled value. A dummy of the join's size on the filter side, clocked the
  other way on sharp edges a gate delay later, returns the channel charge, and the wells of
  both sit on a node of their own behind 21 kOhm so that their gates do not kick the diode
  node and the sinks. The join comes 55 ns after the tail is released (52 to 92 ns over the
  corners), once the core has settled, and the diode drives the tail gates until then. Four
  other versions were run and not kept: a dummy split between the two sides, which spiked the
  gate node by 40 mV and the stress at ff_cold to 2.55 V; joins ramped through 100 kOhm, whose
  dummy and join reach their thresholds 1.2 RC apart; the pre-drive opened ahead of the join,
  which leaves the gate node floating when the pre-drive's own gate edge reaches it; and 0.5 to
  2 pF of MIM on the gate side. The last lowered the kick but slowed the pre-drive (start-up
  at ss up to 1000 ns with 2 pF) and, behind the join's 400 Ohm, gave the tail gate a slow
  mode that the model's ISF run reads as a large mean: -95, -75 and -66 dBc/Hz at ss_hot with
  0.5, 1 and 2 pF, against -102.9 dBc/Hz without it (`signoff sim` of the model bench).
- vgate's slope. vgate sat on a divider of 200 kOhm into the pin, which recovered from the
  core's gate charge at en with a 55 ns time constant and read 14% low 50 ns after en. It is
  now a divider of 12.4 kOhm into a copy of the pin at its current density, which recovers in
  a few ns but has a steeper slope with vdd (1.35 V at ss, 1.55 V at ff_cold, against 1.40 and
  1.48 V before), so the L3 short's stress at ff_cold has less margin than before.

The 2f0 common-mode ripple of L3 (0.1 to 0.2 V peak to peak at the tap) rectifies in the
nmos join, so the tap sits a few mV above the filter while the core runs. A 1 us run at
ff_cold from the settled operating point showed the filter dip 1.4 mV as the oscillation
started and recover towards the replica's level with the filter's own time constant, with no
drift. That run was made on an earlier version of the join, with the same rf side.

Bank bits switched out of order
-------------------------------

A bank bit whose switch opens while its bit nodes are still at 0 V sees them swing 0.5 to 0.7 V
under vss through the unit MIMs, and the level-shifter pfet that lifted the bias node had its
n-well on vbank, which power-up left below the bias node (0.39 V forward at ss). Three driver
versions were drawn and run on the bank-step bench at ss_hot and ff_cold (`signoff sim`, with
the earlier bias block):

1. The gate's fall slowed through 150 kOhm. The switches stayed half on for tens of ns, and
   the bank-step swing at ss_hot fell to 226 mV. Stress at ff_cold reached 2.23 V.
2. The gate switched by a delay of 47 to 54 ns, squared by two inverters. The swing at ss_hot
   was 322 mV, because the gates rose in 2.5 to 5 ns and all four bits turned on together in
   the slow tail of that rise, with their nodes still lifted.
3. Kept. Each bias node is lifted at once from vbank by an nfet gated by the bank input, so no
   n-well sits on vbank. The gate still falls through the slow inverter, because a switch that
   opens within one tank period keeps the tank voltage on its MIMs (0.42 V forward at ff_cold
   with 0.1 ns falls), and rises in under 1 ns through an 8 um pfet driven by a squared copy of
   the delay ramp. Each bit's delay follows the time its nodes take to lift through 54 kOhm
   (hold capacitors of 1.1, 0.64, 0.37 and 0.28 pF), so small bits open first and the bits
   close one after another. The bank-step swing at ss_hot is 469 and 461 mV, the worst
   junction 0.167 V at ss_hot and 0.203 V at ff_cold, and the drawn core grew to
   125.9 x 252.7 um.

Power-up slewed by the diodes
-----------------------------

In the power-up record (supply ramped over 100 ns, en tied high, a 20 ns en pulse 65 to 75 ns
after supply-good) the swing 10 ns before the pulse was 2 to 17% under the settled reference at
tt, ss and ss_hot, so powerup_start read 1000 ns there. The power-up window's bypasses were
closed, but the 100 uA tail diode slews its 5 pF at about 20 mV/ns and the 20 uA rf replica its
2 pF at about 10 mV/ns, from the moment the host's mirror delivers ibias: the tail filter was
still 3% low 55 ns after supply-good at ss, and the rf filter 20% high at ss_hot. The versions
below were each run with `signoff sim signoff/vco.toml powerup` at the five corners on the
extracted core.

1. A tail boost of three tail diode units fed by fifteen more source units, joined to the tail
   filter by an nmos on the boost phase, its source cut by a pmos on the window; the rf boost
   made a diode on its own node and joined to the rf filter. The tail landed 0.7% low, because
   the 8 um cut dropped 0.29 V and the copies' current fell with their drain voltage; the rf
   boost sat 0.3 to 1.2% off the small replica, because its 2 um sink switches dropped enough to
   lower the sink current; and the boost phase outlasted the record.
2. A timer four times faster, so that the boost phase ended 15 to 110 ns after supply-good.
   The nmos join was too weak near 0.94 V at ss and -40 C, so the tail still came up with the
   diode's time constant, and the window closed within 120 ns of ibias at ff, under the plan's
   150 ns.
3. The tail boost's join a pmos gated by the timer itself, so that it is strong near the top at
   every corner and fades out as the timer passes about 0.5 V, well before the window closes;
   the cut 240 um wide (the copies within 0.3% of the diode); the rf sink switches 10 um (the rf
   boost within 0.4% of the small replica); the rf boost joined to its filter through a second
   nmos that is open while the boost pulls the tap down at an en or range event, since the tap
   at vdd would otherwise share its charge with the filter. powerup_start was met, but the tap
   lagged at ff, where the nmos land switches are weak near 1.2 V, and the L3 short's drain came
   0.38 V above vdd.
4. Kept. The rf boost again senses the tap and holds it through the boost phase, and the filter
   drains into the boost through a pmos gated by the timer. That pmos is hvt: an lvt one leaked
   from the boost node, which rests near vdd, into the filter and put the settled rf filter at
   1.62 V at ff. With it, powerup_start reads 6 to 21 ns, en_pulse_start 15 to 24 ns and the
   junction row 0.07 V. The boost's lvt source and its 240 um cut, both off in standby, raise
   the current with ibias stopped from 1.6 to 2.7 uA at ff and 85 C (standby bench).

The 1 pF on vvar and its switched copy at a tenth of the resistance were replaced by a divider
of 99 kOhm (a third of the former) into 0.3 pF, which follows the supply up within a few ns and
moves a third as far when the varactor's charge changes with the swing; the 1 MHz noise of
either divider passes its corner unfiltered. That, the two fill devices and the boost's four
devices leave vco_bias at 80 transistors with its gate cells, the plan's limit.

Sink bias behind 5 kOhm
-----------------------

vgate read 0.6 to 0.8% low 50 ns after en at ss and ss_hot in the start-up records (and 0.6%
after en in the bank-step and function records), although its own divider settles in a few
ns. The core's follower outputs were still drifting 50 ns after en, and their drift reached
the pair's gates through the 0.4 pF couplings and pulled on vgate. The outputs followed the sink
bias, which charged the sinks' gates through 5 kOhm from the tail diode and settled with a tail
of tens of ns. With 0.5 kOhm in its place the sinks settle within the pre-drive, start-up is
4 to 5 ns faster at ss and ss_hot, and vgate reads 0.33% (high range) and 0.42% (low range) at
ss_hot (`signoff sim` of startup_high and startup_low at ss and ss_hot with 1.5 and 0.5 kOhm,
then the whole set at five corners). Halving vgate's divider instead would have taken the
standby current to about 0.33 mA against its 0.3 mA budget; doing that with the pfet mirror's
reference branch at half its current moved vtail 8 to 14 mV, because the mirror's diode then
sits at a lower drain voltage than its copies (operating points at the five corners).

Residue of the joins
--------------------

The rf join's two 8 um nmos devices lifted the rf filter 0.4 to 0.5% at every closing with their
channel charge. They are now 2 um (the 10 kOhm beside them sets the join's noise), and the tap
side of the 10 kOhm carries 0.2 pF to vdd so that the tap's 2f0 ripple does not rectify in
them; the bank-step records at tt then read 0.13% instead of 0.40%. At ff the rf filter still
steps 0.4% at the join and ends 0.6% high, because the tap is landed through nmos switches
that see the ripple. Landing it through the same 10 kOhm and 0.2 pF cut the step to 0.3% but
left the rf filter 40% high 50 ns after supply-good at ss in the power-up record, so it was
not kept.

Each close and open of the tail's join leaves the tail filter 0.2 to 0.3% lower at tt, ff and
ff_cold. A bench of vco_bias alone, with the core's tail device, sinks and tap as lumped loads
and the function bench's event times moved so that each join closes 15 to 20 ns before the next
range change (plain ngspice with hsa at the five corners), gave +0.12 to +0.19% at each closing
and -0.3 to -0.4% at each opening, so the charge that the join's channel leaves on the filter
side at opening is less than it takes at closing. In the function bench at ff the join closes
47 ns after the tail is released, a few ns before each range change, so three events in 230 ns
leave the filter 1.08% low. Three changes were run on that bench and none removed it: the dummy
at 20, 28 and 34 um (no change, since the dummy's own charge cancels over a cycle), the pull's
second device gated through 100 and 400 kOhm so that it acts only after the join has opened (no
change), and the two pull devices swapped so that the node between them never charges from
the filter (-0.24 to -0.19% per cycle at tt, kept). The residue relaxes through the filter's
own 10 us, and filters_function stays open with it.

Bank node bias and the junction row
-----------------------------------

An opening bank bit swings its nodes about the bias that vbank gives them, and at ff_cold bit 3
reached 0.30 V under vss in the bank-step record, 1 mV over the junction row after the bias
changes above (0.296 to 0.301 V between runs). vbank is a follower of the ibias pin; its load
is now 1 Mohm instead of 400 kOhm, so the follower runs under 1 uA and vbank sits about 35 mV
higher.

Sink bias carried the tail diode's noise
----------------------------------------

The sinks took their gate bias from the tail diode's node through 0.5 kOhm and their joins,
with no filter. That node carries the small diode's flicker noise, 53 nV/rtHz at 1 MHz, and
raising the sink current moves the high range up by 0.5 to 0.7 GHz/V (steady transistor runs
with the sink bias pushed by 10 mV), mostly through the followers' lag. The estimate did not
show it, because it had pushing terms for vtail, vrf and vtune only and the sinks' bias is
common-mode, so no differential noise reaches the tank at the bias point. With a term for every
bias node that feeds the core, and the tail's, the pair's and the sinks' own noise referred to
theirs, the estimate of the previous design read -91.1 dBc/Hz at ss_hot and -92.7 at tt
(`signoff sim` of the model bench), the sink bias alone -91.8 at ss_hot.

Three changes were run:

1. The sinks on the tail gates through 0.5 kOhm, so that they share the tail's filter, join,
   pre-drive and pull (four transistors fewer). The estimate read -98.2 dBc/Hz at ss_hot and
   -100.2 at tt (model bench at the five corners), but the sinks then came on with the tail,
   8 to 10 ns after en, and their 0.4 pF a side slowed the diode's pre-drive: start-up at ss_hot
   took 47 ns, and vgate read 0.86% (high range) and 1.92% (low range) low 50 ns after en
   (`signoff sim` of startup_high and startup_low at ss_hot), because the core started while
   the outputs still settled. Not kept.
2. The sinks take the diode from en through their joins and a cut, as before, and a link
   moves them onto the tail gates as the tail's join closes; a restart opens the link and puts
   them back on the diode. The varactor's gate resistors went from 65 to 21 kOhm, whose noise
   at 1 MHz had given -107.5 dBc/Hz at ss_hot through the varactor, for no change of the tank's
   Q (9.99 in the model). The estimate reads -100.4 (tt), -101.0 (ss), -98.6 (ss_hot), -100.3
   (ff) and -101.6 dBc/Hz (ff_cold) (`signoff run --only spec` of the working tree), with
   start-up, the band edges and the start-up filter rows as before. Kept.

In the second change the sinks' pull first acted on their pin. At en falling it drained the
tail filter through the link and the join for the 6 ns before they opened, 7 to 8% at ff and
ff_cold in the function record. It now acts behind the cut, which closes only after the link
has opened. The sinks then turn off about 7 ns after en falls instead of at once, and in the
power-up record vgate reads 4.2% high when en rises 20 ns after the pulse began at ss_hot,
against 2.47% before (`signoff sim` of powerup at ss, ss_hot and tt); that row was already
open. Wider pull devices (4 um) did not change it, because the wait is the link's.

3. Each sink's source on 150 Ohm to vss under a 1 pF bypass MIM, and a 2 kOhm resistor from
   each output to vss for the rest of the follower current, so that the degeneration divides
   the sink's current noise at 1 MHz by 1 + gm R (1.6 at tt) while the MIM (30 Ohm at 5 GHz)
   keeps most of its push-pull gain; the varactor's bias divider at 5.9k and 20.5k instead of
   22k and 77k, and vbank's follower at 24 um. Drawn (commit a113b56, 125.9 x 276.9 um), the
   estimate read -101.7 (tt), -101.9 (ss), -100.6 (ss_hot), -102.2 (ff) and -103.3 dBc/Hz
   (ff_cold) in a clean-clone CI run, which exited 0 in 4593 s. Not kept, for two reasons.
   The followers' gates sit on the tank at vdd, so the dc resistors keep them on whatever en
   and ibias do: the standby bench read 0.92 to 1.68 mA with en low and 0.63 to 1.29 mA with
   ibias stopped, against 244 to 360 uA and at most 2.6 uA (`signoff sim` at the five corners).
   The model read 1.11% under the transistors at code 15 of the high range with vtune at vdd at
   ss, against the row's 1% (0.93% before; driven runs settled for 8 ns instead of 3 read
   1.07%). The swing also fell by 10 to 17% (690 mV at ss in the high range against 834) and
   the bank-step swing to 464 mV at ss_hot. The same design also showed that the model's 16 ns
   transistor reference reads a code that starts late before it settles (the low range's code 0
   at ss_hot read 3.217 GHz over its last 6 ns and 3.250 GHz over its last 3 ns); a 32 ns run
   that fails unless its window's halves agree within 0.1% read it within 0.06% of the model.
   Before drawing, the same elements were added to the extracted netlist and the model run at
   ss_hot: without the bypass MIM it read -99.6 dBc/Hz, with 300 Ohm -99.4 (less swing), and
   without the dc resistors -94.3, the followers then at half their current. Sinks at 0.6 um,
   undegenerated, put code 15 of the high range at 4.982 GHz at vtune vdd at ss_hot and cut the
   swing by 19% (start-up bench on the schematic).

The estimate therefore still misses -100 dBc/Hz at ss_hot by 1.4 dB with the second change.
Its largest terms are the sinks' own noise (-102.5 dBc/Hz: 17.5 nV/rtHz of flicker noise per
sink and 11.5 nV/rtHz of its 5.9 kOhm gate resistor, through half of 0.71 GHz/V), the core
devices' white noise (-105.8) and the tail's own flicker noise (-107.5). Keeping the third
change would need a switch in series with each dc resistor that opens with the sinks (for
example an nfet gated from vsink, wide enough to stay in deep triode), the longer model
reference, and an answer to the model's error at the top of the high range. A longer tail was
weighed too: it needs its diode at the same length, and the sinks share that diode's level, so
they would run 30% below their current. Neither was run.

Phase-noise estimate
--------------------

The earlier estimate added a flicker term, the differential noise current at the tank at the
offset weighted by the ISF's mean. Its ISF mean moved from -0.050 to -0.114 at ss_hot with bias
changes that the oscillator's steady state does not see, and the term from -110.1 to -102.8
dBc/Hz. The core is symmetric about its tank axis, so the phase shift that a differential
injection leaves changes sign half a cycle later, and the ISF of the differential tank has no
mean. What the fit returned was the second-order response of the 20 fC kicks and the clustering
of the 16 phases (at ss_hot they leave three gaps of a fifth of a cycle); with the present bias
it reads -0.198 at ss_hot and 0.010 at tt. That term is no longer in the sum. Low-frequency noise moves the frequency through the
common mode, and each source of it is now counted through the pushing of the node it acts on:
every bias node at the core's pins, and the tail's, the gm pair's and the sinks' own noise
referred to vtail, vgate and vsink. The fit's mean is still printed (isf_dc).

The model's own pushing, from the active part's admittance at its drive points, read 0.90 GHz/V
for the sink bias and -0.78 GHz/V for vtail at ss_hot, code 14, where steady transistor runs
read 0.68 and -0.61 GHz/V. The sum therefore takes its gains from transistor runs at the worst
in-band point, which the model's own gains find. Tones on the tail gate 100 MHz above and
140 MHz below 2f0 move the frequency by 0.36 GHz/V (rms of the two) at ss_hot, about half its
low-frequency pushing, so the tail's noise near 2f0 gives -116 dBc/Hz there.
