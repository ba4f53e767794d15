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
