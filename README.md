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
| en | input | 1 enables the macro |
| range | input | 1 selects the high range |
| bank3 .. bank0 | input | coarse code, frequency rises with the code |
| vtune | input | 0 V to vdd, frequency rises with vtune |
| outp, outn | output | follower outputs into the divider's input load |

## Results

Every figure below is from the extracted core (vco_core drawn and extracted by Magic with
capacitance only, as build/signoff/vco/netlists/vco_core.spice shows) with the schematic bias
block and the lumped coils, worst over the five locked corners tt, ss, ss_hot, ff and ff_cold.
They come from the `signoff run signoff/vco.toml` that `.ci/run` made on a clean clone of
commit 86fb816; signoff labels each row of a models configuration 'met on the schematic' even
though the core it simulated was the extracted one. The block figures and the crossings in
doc/design_review.rst are from the same commit. The behavioural model is not built, so its
three rows stand open in signoff/pending.

| Row | Limit | Worst | Corner | Margin | Bench |
|---|---|---|---|---|---|
| Start-up, high range | at most 100 ns | 46.5 ns | ss_hot | 53.5 ns | startup_high |
| Start-up, low range | at most 100 ns | 48.5 ns | ss_hot | 51.5 ns | startup_low |
| High range, code 0 at vtune 0 | at most 4.80 GHz | 4.517 GHz | ff_cold | 5.9% | edges_high |
| High range, code 15 at vtune vdd | at least 4.97 GHz | 5.077 GHz | ss_hot | 2.2% | edges_high |
| Low range, code 0 at vtune 0 | at most 3.74 GHz | 3.663 GHz | ff_cold | 2.1% | edges_low |
| Low range, code 15 at vtune vdd | at least 3.82 GHz | 3.922 GHz | ss_hot | 2.7% | edges_low |
| Output swing, high / low range | at least 400 mV at ss | 679 / 604 mV | ss | 204 mV | startup_high, startup_low |
| Power, high range | at most 12 mW at tt | 9.64 mW | tt | 2.36 mW | startup_high |
| Centre codes (high 10, low 8) in band, five mismatch samples | at least 0 MHz | 18.0 MHz | tt | 18.0 MHz | function |
| Least swing after range changes while running | at least 400 mV | 537 mV | ss_hot | 137 mV | function |
| Thin-oxide stress, high / low range | at most 2.2 V | 2.07 / 2.05 V | ff | 0.13 V | startup_high, startup_low |
| Start-up after vdd reaches 1.62 V, en high | at most 100 ns | 10.6 ns | ff | 89 ns | powerup |
| Start-up after a 20 ns low pulse on en | at most 100 ns | 33.0 ns | ss | 67 ns | powerup |
| Host mirror headroom on ibias | at least 0.3 V | 0.367 V | ss | 0.067 V | powerup |
| Swing through bank steps, both ranges | at least 400 mV | 420 mV | ss_hot | 20 mV | bankstep |
| High range, code 15 at vtune vdd, vco_core configuration | at least 4.97 GHz | 5.077 GHz | ss_hot | 2.2% | edges_high |
| Code overlap, phase noise, model agreement | see signoff/vco.limits.toml | not built | | | model |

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
and a met1 link under the bit's rows brings the gate and bias nets from the inverter and level
shifter, which stand in one column at the left edge with a met3 track for each of their nets.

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
| Area | 99.5 x 205.5 um (20440 um2) |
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

`make blocks` runs the block benches of the design review (coils, follower, RF pair
admittance, low-range tank, loop gain, operating point) at the five corners, and
`make crossings` runs the shortest benches at the crossings of the supply, temperature and
passive ranges (bench/crossings.toml) and writes build/crossings/table.md.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and
the SKY130 PDK under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed
off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: coil_tank, coil_rfnr, vco_core, vco_bias, and the top level vco |
| layout/core.py | the drawn vco_core, written to build/gds/vco_core.gds |
| bench/ | ngspice testbenches |
| scripts/measure.py | frequency, envelope, wanted mode, start-up, power-up, bank step, power, band margin and stress extraction |
| scripts/plot_layout.py | the picture of the drawn core in doc/ |
| signoff/ | the sign-off configurations (vco, and vco_core for the drawn core), their locked limits and the open items |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | design notes and the design review table |

## CI

`.ci/run` installs make, builds the Python environment and calls `make test`, then prints
signoff/pending. On a clean clone of commit 86fb816 with ../shared beside it and an empty
HOME, `.ci/run` passed in 3970 s on 8 cores (the vco spec group alone 3736 s), ending in
SIGNOFF OPEN for vco (only the model rows open) and SIGNOFF PASS for vco_core. Part of that
run shared the machine with a crossings run and block benches, so it overstates the time of a
quiet run, but it is well over the 30-minute aim. The function, power-up and bank-step benches
at five corners take most of it.
