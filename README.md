# Dual-range LC VCO on SKY130

A dual-range LC VCO hard macro for the 2.4 GHz ISM and DECT radio of a wireless
microcontroller. It runs at twice the channel frequency, 4.80 to 4.97 GHz with its RF
negative-resistance pair on (high range) and 3.74 to 3.82 GHz with the pair off (low range),
ahead of a divide-by-two quadrature LO that is later work. The core is a buffer-feedback
oscillator: nfet followers drive the gates of a cross-coupled nfet_01v8 pair through MIM
coupling, so the tank sees only the followers' light gate load. In the high range a second
centre-tapped coil (L3) joins the tank through a short-channel pfet pair whose gate-to-source
MIM makes the branch inductive above its series resonance, in the manner of "High Frequency
Buffer-Feedback Oscillator With an RF Negative-Resistance Circuit" (sections II and III).
Coarse tuning is a 4-bit switched cap_mim_m3_1 bank and fine tuning an AC-coupled nfet_01v8
varactor pair.

```
 vdd ── L1 centre tap (coil_tank, 4 nH)          L3 centre tap (coil_rfnr, 16.8 nH) ── vrf
        tankp ─┴─ tankn                          rfgp ─┴─ rfgn
          │        │                               │       │
        vco_core: gm pair + tail, followers + push-pull sinks ── outp/outn ── divider load
                  rf pair (gate-source MIM, drains on rfdrain), L3 short
                  4-bit MIM bank, varactor, fixed MIM
        vco_bias: reference, en and range sequencing, filtered vtail and vrf,
                  vsink, vgate, vvar, rfdrain keep-alive
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| ibias | input | 100 uA into the pin; the pin sits at 1.12 to 1.25 V over the corners |
| en | input | 1 enables the core; 0 with ibias flowing is standby (bias and filters settled, 0.29 mA at tt), and with ibias stopped every branch is off |
| range | input | 1 selects the high range |
| bank3 .. bank0 | input | coarse code, frequency rises with the code |
| vtune | input | 0 V to vdd, frequency rises with vtune |
| outp, outn | output | follower outputs into the divider's input load |

## Results

Every figure below is from the extracted core (vco_core drawn and extracted by Magic with
capacitance only) with the schematic bias block and the lumped coils, worst over the five
locked corners tt, ss, ss_hot, ff and ff_cold, from the clean-clone CI run of commit 2416301
(CI section). signoff labels each row of a models configuration 'met on the schematic' even
though the core it simulated was the extracted one. Rows marked model come from the
behavioural model, whose parameters are simulations of the same extracted netlist at the same
corner. Start-up and power-up are timed to 90% of the swing of a settled reference of the same
code and corner, and a record that ends more than 2% from its reference reads 1000 ns.

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Start-up, high range | at most 100 ns | 28.1 ns | ss | 71.9 ns | startup_high |
| Start-up, low range | at most 100 ns | 29.7 ns | ss | 70.3 ns | startup_low |
| High range, code 0 at vtune 0 | at most 4.80 GHz | 4.494 GHz | ff_cold | 6.4% | edges_high |
| High range, code 15 at vtune vdd | at least 4.97 GHz | 5.071 GHz | ss_hot | 2.0% | edges_high |
| Low range, code 0 at vtune 0 | at most 3.74 GHz | 3.647 GHz | ff_cold | 2.5% | edges_low |
| Low range, code 15 at vtune vdd | at least 3.82 GHz | 3.917 GHz | ss_hot | 2.5% | edges_low |
| Code overlap, both ranges | at least 20% | 52.1% | ss_hot | 32.1 points | model |
| Output swing, high / low range | at least 400 mV at ss | 834 / 751 mV | ss | 351 mV | startup_high, startup_low |
| Stretch: phase noise at tt | at most -106 dBc/Hz | -100.4 dBc/Hz | tt | missed by 5.6 dB | model (estimate) |
| Power, high range | at most 12 mW at tt | 11.18 mW | tt | 0.82 mW | startup_high |
| Model against transistors | at most 1% | 0.93% | ss | 0.07 points | model |
| Centre codes (high 10, low 8) in band, five mismatch samples | at least 0 MHz | 22.3 MHz | tt, sample 4 | 22.3 MHz | function |
| Least swing after range changes while running | at least 400 mV | 716 mV | ss_hot | 316 mV | function |
| Thin-oxide stress, start-up high / low | at most 2.2 V | 2.125 / 2.061 V | ff_cold / ff | 0.075 V | startup_high, startup_low |
| Thin-oxide stress, function / bank step / power-up | at most 2.2 V | 2.094 / 2.108 / 2.110 V | ff_cold | 0.090 V | function, bankstep, powerup |
| Junction forward bias, start-up high / low | at most 0.3 V | 0.133 / 0.120 V | ff | 0.167 V | startup_high, startup_low |
| Junction forward bias, function / bank step / power-up | at most 0.3 V | 0.234 / 0.293 / 0.183 V | ff_cold / ff_cold / ff | 0.007 V | function, bankstep, powerup |
| Start-up after vdd reaches 1.62 V, en tied high, with a 100 ns supply ramp | at most 100 ns | 22.2 ns | ss | 77.8 ns | powerup |
| Start-up after a 20 ns low pulse on en | at most 100 ns | 22.5 ns | ss | 77.5 ns | powerup |
| Filtered bias outputs, start-up high / low | at most 0.5% | 0.33 / 0.43% (vgate 50 ns after en) | ss_hot | 0.07 points | startup_high, startup_low |
| Host mirror headroom on ibias | at least 0.3 V | 0.368 V | ss | 0.068 V | powerup |
| Swing through a bank step from code 0 to 15 and back (mean of four half-cycle peaks), both ranges | at least 400 mV | 578 mV | ss_hot | 178 mV | bankstep |

These rows are not met and stand in signoff/pending with their figures:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Phase noise at 1 MHz, high range | at most -100 dBc/Hz | -98.6 dBc/Hz: the estimate fails the limit by 1.4 dB (-100.3 at ff, -100.4 at tt, -101.0 at ss, -101.6 at ff_cold) | ss_hot |
| Filtered bias outputs, function | at most 0.5% | 0.90% (tail filter 50 ns after en falls, after the join's residue of each range change) | ff |
| Filtered bias outputs, bank step | at most 0.5% | 0.75% (vgate 50 ns after a code change, as bank bit 3 opens) | ff |
| Filtered bias outputs, power-up | at most 0.5% | 4.23% (vgate when en rises, 20 ns after the en pulse began) | ss_hot |

The phase-noise estimate counts every bias node that feeds the core, and the tail's, the gm
pair's and the sinks' own low-frequency noise through the pushing of the node that sets their
current (datasheet, Phase noise). At ss_hot its largest terms are the sinks' own flicker noise
and gate resistors (-102.5 dBc/Hz), the core devices' white noise (-105.8) and the tail's own
flicker noise (-107.5). The design notes (Sink bias carried the tail diode's noise) give the
three changes run. The third met -100 dBc/Hz at every corner (-100.6 at ss_hot) but was not
kept, because its dc resistors hold the followers on with the macro off and the model agreement
read 1.11%.

The filter rows read the tail and rf filter capacitors, vgate and vvar, each as a 1 ns mean when
en rises and 50 ns after every en, range and code event, against an operating point of the same
deck with en high. The tail gates and the L3 tap are held off or driven from the diodes until
their joins close, so the rows read the filters rather than those ports. With ibias flowing and
en low the macro draws 289 uA from vdd at tt (244 to 360 uA over the corners), and with ibias
stopped 2.6 uA at ff and 85 C and less than 0.04 uA elsewhere, at code 8 and vtune vdd/2 (standby bench, `signoff sim` at
the five corners of the committed design, no row). The
pushing bench prints the supply pushing of the high range; it has no row, so `signoff run`
does not run it, and `make blocks` runs it at the five corners.

## Layout

The core is drawn by layout/core.py from klayout.db rectangles and written to
build/gds/vco_core.gds. The tank axis is the vertical line x = 0, and the layout is mirrored
about it wherever the schematic has twins. The tank is a spine of two narrow met3 straps, tankp
left of the axis and tankn right of it, which also form the bottom plates of every MIM that
returns to the tank (the schematic puts the tank on the met3 plate of each of them). From the
bottom up the spine carries the active core, the sink coupling MIMs, the varactor coupling
MIMs, the bank, the fixed MIMs and the RF pair. The tankp and tankn ports are met4 stubs from
the strap ends to the top edge, over the L3 short.

In the active core the gm pair lies across the axis, with the tail below it and the followers
and sinks outwards on each side, turned so that their gates face the tank. Each gate coupling
MIM lies under its follower and sink, its bottom plate reaching up to their outputs and its top
plate to the gm gate bus, and the out ports leave it at the bottom edge. The two sink coupling
MIMs are staggered along the spine, so the sinkp and sinkn wires cross the axis at different
heights and never meet. The varactors and their gate resistors lie outwards of their coupling
MIMs.

Every bank unit is one row across the axis: the two switch halves on the axis and a unit MIM on
each strap, its top plate joined to its switch bus by a short met4 tab and a via stack. The
rows of one bit are adjacent, and a met4 strap along the via stacks joins their bit nodes. Each
bit's 54 kohm bias resistors sit at the outer end of its lowest row, reached from the MIM top
plate by a met4 tab. The switch gates of a bit are joined by a met3 line beside the vss spine,
and a met1 link under the bit's rows brings the gate and bias nets from the bit's drivers, which
stand in a column at the left edge with a met3 track for each of their nets. A second column
further left holds each bit's delay resistor, its MOS hold capacitor and three small inverters,
and the nets that stay inside one bit share five tracks between the columns.

Each bit's bank input drives an nfet from vbank that lifts the bias node at once, and an inverter
whose output (clear) feeds a 60 kohm resistor into a MOS hold capacitor. The capacitor follows the
time the bit's nodes take to lift through their 54 kohm resistors: 1.1 pF for bit 3, 0.64 pF for
bit 2, 0.37 pF for bit 1 and 0.28 pF for bit 0.

| Bit | Gate falls after the bank input (ff_cold / ss_hot) | Fall, 90 to 10 % | Rise, 10 to 90 % |
|---|---|---|---|
| 3 | 47 / 56 ns | 1.5 / 1.7 ns | 0.9 / 1.1 ns |
| 2 | 28 / 34 ns | 0.8 / 0.9 ns | 0.7 / 1.0 ns |
| 1 | 17 / 21 ns | 0.4 / 0.5 ns | 0.5 / 0.9 ns |
| 0 | 13 / 16 ns | 0.3 / 0.4 ns | 0.5 / 0.8 ns |

Two inverters in series on the ramp drive the gate, and the fall is left this slow on purpose. A
switch that opens within a tank period keeps the tank voltage of that instant on its MIMs, and
its bit nodes then swing that much further below their bias (0.42 V forward at ff_cold with
0.1 ns falls). Two more inverters square the same ramp into a sharp edge (drive) for an 8 um
pfet that lifts the gate when the bank input falls, because a switch that closes slowly spends
the tank energy while it is half on. With the smaller bits opening first, fewer lifted switches
load the tank at a time, and the bits close at different times after a change, so the tank takes
the bank capacitance in steps. The bias pull-down is a stack of two nfets gated by the gate and
by clear, so it lets go as soon as the bank input rises and never fights the lift. When the bank input falls,
the lift turns off and the bias node floats at its level until the gate has risen, and only then
is it pulled down.

At the top the RF pfets stand outwards of their gate-source MIMs, each in its own n-well tied to
its source, with a shorted dummy at each end. The L3 short lies across the axis above them,
and the rfdrain clamp and its MIM on the right.

| Part | Arrangement |
|---|---|
| gm pair | two-finger units interleaved ABABAB on one tail diffusion, a shorted dummy at each end |
| RF pair | mirrored, each pfet in its own n-well tied to its source, a shorted dummy at each end |
| followers, sinks, varactors, resistors | mirrored pairs |
| bank | one row for each unit, switch halves on the axis, unit MIMs on the tank straps |
| sink and fixed MIMs | mirrored, staggered along the spine |
| ports | labelled on metal at the cell edges in the top cell |

The device sizes are one table (SIZES) at the top of the script, in the schematic's order. The
script stops when the table and spice/vco_core.spice disagree. Every position is derived from
the device outlines, so a size change is an edit of one entry.

The checks are run by `signoff run signoff/vco_core.toml --only drc,lvs,pex`, and
`signoff extract signoff/vco_core.toml vco_core` writes build/extracted/vco_core.spice.
On this commit they give:

| Check | Result |
|---|---|
| KLayout DRC (kit deck, one thread) | 0 violations |
| Magic DRC, drc(full) | 0 violations |
| LVS (Magic and netgen) | match |
| Area | 125.9 x 252.7 um (31817 um2) |
| Extracted wiring capacitance, whole cell (first spine floorplan, before the last re-size) | 876 fF |

Magic adds the met4 over met3 overlap inside every MIM to its wiring capacitance (about 18 fF
for a 14 x 14 um MIM), and every bottom plate loads its net to the substrate, so part of the
tank figure stays whatever the routing.

The planted layout fault (tests/faults/bank_lsb_via_missing.patch) leaves out the via stack
between the bit 0 n-side capacitor and its switch pair, and LVS reports it.

The row core_high_upper_edge of signoff/vco_core.toml runs edges_high on the extracted core
at the five corners. signoff/vco.toml names the same layout for vco_core, so every whole-macro
bench also simulates the extracted core, and spice/vco.spice keeps only the estimated routes
from the core to the coils and the bias block.

## Use

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs
into build/venv.

    make gds     # build/gds/vco_core.gds from layout/core.py
    make drawn   # DRC, LVS and extraction of the drawn core
    make plot    # doc/vco_core_layout.png
    make sim     # the whole-macro function bench at tt, with its figures
    make test    # CI's check: unit tests, then signoff run on both configurations
    make datasheet  # doc/ plots and corner table from the last signoff run

`make blocks` runs the block benches of the design review (coils, follower, RF pair
admittance, low-range tank, loop gain, operating point) at the five corners, and
`make crossings` runs the shortest benches at the crossings of the supply, temperature and
passive ranges (bench/crossings.toml) and writes build/crossings/table.md.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and
the SKY130 PDK under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed
off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

## Behavioural model

model/ is the Python behavioural model. `signoff run` calls it as the command bench model at
every corner (`python3 -m model.bench`, with the corner's header and netlist from signoff),
and it runs its own ngspice simulations in the bench's folder, one at a time, because signoff
already runs the five corners side by side:

| Part | Source |
|---|---|
| varactor | the varactor's elements cut from the extracted core, driven on the tank at 0.5, 1.0 and 1.5 V differential peak, vtune at nine levels |
| bank | each bit's elements cut from the extracted core with its drivers, off and on, driven the same way |
| fixed and parasitic | the elements between the tank nets and the supplies in the extracted netlist, driven the same way |
| active part | the rest of the whole macro with L3 in place, driven on the tank at the same amplitudes from 3.9 to 5.65 GHz (high range) and 3.1 to 4.5 GHz (low range) |
| tank coil | its lumped values from spice/coil_tank.spice |
| phase noise | .noise at the bias point, one ISF transient, the pushing of every bias node at the core's pins and of vtune (steady transistor runs at the worst in-band point), the tail's, the pair's and the sinks' own noise referred to those nodes, and one transient with tones near 2f0 on the tail gate |
| reference | the transistors' own transient at code 0 with vtune at 0 V and code 15 with vtune at vdd, each range |

Frequency and amplitude come from the balance of the tank coil's admittance against the sum
of the parts. The bench prints overlap_pct, pn_high_dbc and freq_error_pct for the rows of the
specification, and each term of the phase-noise sum, and writes model.json for the datasheet
(doc/datasheet.rst, `make datasheet`). Run it through `signoff sim signoff/vco.toml model
--corner tt`: signoff's ngspice settings (HSPICE compatibility, ngbehavior=hsa) change the
active part's admittance at the top of the high range, so a hand run of the same decks differs.

## Planted faults

| Fault | Patch on a copy of | Must fail |
|---|---|---|
| predrive_gate_swapped | spice/vco_bias.spice: the pre-drive's second switch takes the join's gate signal, so the tail gates first see the filter at the join | startup_high |
| varactor_bias_swapped | spice/vco_bias.spice: the two resistors of the varactor's bias divider swapped | code_overlap (model) |
| bank_lsb_via_missing | layout/core.py: no via stack between a bit 0 capacitor and its switches | LVS of signoff/vco_core.toml |

The first fault for the model drew and netlisted the varactor's coupling MIMs at half their
side. It could not serve: Magic's extraction of the layout that layout/core.py drew with the
smaller MIM found the ports vss and vtune shorted, so the copy never reached the model, and the
CI run of an earlier commit (lost with the machine it ran on) reported the fault as not caught. The placement was not investigated. A patch of vco_core's schematic alone would not reach the
simulation either, because every bench simulates the extracted core. The fault therefore lies
in the bias block. In a `signoff run --only faults` on the working tree before the tail diode change
(stopped once the fault's own model runs had ended), it moved the least overlap to -13% at tt,
-168% at ss, -38% at ss_hot and 6% at ff_cold (27% at ff).

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: coil_tank, coil_rfnr, vco_core, vco_bias, and the top level vco |
| layout/core.py | the drawn vco_core, written to build/gds/vco_core.gds |
| bench/ | ngspice testbenches |
| scripts/measure.py | frequency, envelope, wanted mode, start-up and power-up against a settled reference, bank step, power, band margin, supply pushing, and stress and junction extraction |
| scripts/plot_layout.py | the picture of the drawn core in doc/ |
| scripts/datasheet.py | the datasheet's plots and corner table from the last sign-off run |
| model/ | the behavioural model and its model bench |
| signoff/ | the sign-off configurations (vco, and vco_core for the drawn core), their locked limits and the open items |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | datasheet, design notes and the design review table |

## CI

`.ci/run` installs make, builds the Python environment and calls `make test`, then prints
signoff/pending. On a clean clone of commit 2416301 with ../shared beside it and an empty HOME,
run alone on 8 cores, `.ci/run` exited 0 in 5523 s: the vco spec group took 2186 s and its two
faults 3150 s, and vco_core about 130 s. signoff/vco.toml ended SIGNOFF OPEN, with only the rows
of signoff/pending failing, both faults caught, and signoff/vco_core.toml SIGNOFF PASS. That is
three times the 30-minute aim, so ci_wall_time stays in signoff/pending. The run before, of
commit 4f10cf0, took 2690 s (spec 1441 s, faults 1129 s). The difference is the model bench's
phase-noise runs, which take it from about 13 to about 25 minutes a corner under CI's load: the
varactor and bit tables at raised vvar and vbank (2.5 minutes), the driven pushing cases at
three amplitudes (1.5 minutes), the 60 ns run with tones near 2f0 (1.7 minutes), the search for
the worst in-band point and the eight 24 ns transistor runs that give the pushing gains there
(6.5 minutes). The fault group runs the model again at every corner for the varactor fault,
and signoff started the fifth corner's model only when the first of the other four had ended,
so that group took two model runs end to end. The largest other parts are the function bench
at tt with its five mismatch samples (six runs at 2 ps, 232 ns) and the bank-step bench.

doc/design_notes.rst (CI time over its aim) records where the time went before and the three
changes tried then: KLU and step limits of 10 ps (start-up, power-up, function away from tt)
and 5 ps (bank step); shorter reference runs and windows in the model; and a shorter function
bench. The edge benches, the function bench at tt and the model keep steps of 2 ps, because
they read frequency. The model's noise runs use the sparse solver, because ngspice has no noise
analysis with KLU. A function run at tt and a bank-step deck have a time-out of 60 minutes in
signoff/vco.toml.
