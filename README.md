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
 vdd ── L1 centre tap (coil_tank, 4 nH)          L3 centre tap (coil_rfnr, 19.5 nH) ── vrf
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
| ibias | input | 100 uA into the pin; the pin sits near 1.45 V |
| en | input | 1 enables the macro |
| range | input | 1 selects the high range |
| bank3 .. bank0 | input | coarse code, frequency rises with the code |
| vtune | input | 0 V to vdd, frequency rises with vtune |
| outp, outn | output | follower outputs into the divider's input load |

## Results

Every figure below is from the schematic (transistors, lumped coils, estimated wiring), made
by `signoff sim signoff/vco.toml BENCH --corner tt` on this commit's files. Corner and
mismatch figures, and every row still open, are in the table that `signoff run` prints and in
signoff/pending. Nothing is drawn or extracted yet, and the behavioural model is not built.

| Figure | tt | Bench |
|---|---|---|
| High range, code 0 vtune 0 / code 15 vtune vdd | 4.515 / 5.221 GHz | edges_high |
| Low range, code 0 vtune 0 / code 15 vtune vdd | 3.567 / 4.056 GHz | edges_low |
| Start-up, high / low range (worst of code 0 and 15) | 39.9 / 56.4 ns | startup_high, startup_low |
| Output swing, high / low range (peak differential) | 722 / 619 mV | startup_high, startup_low |
| Power, high range | 6.06 mW | startup_high |
| Largest thin-oxide stress, high / low range | 1.81 / 1.84 V | startup_high, startup_low |
| Centre codes (high 8, low 6) in band, five mismatch samples | +31.0 to +33.4 MHz margin | function |
| Least swing after range changes, five samples | 559 mV | function |

## Use

Two commands do all the set-up on a fresh machine. Each installs the Python packages it needs
into build/venv.

    make sim     # the whole-macro function bench at tt, with its figures
    make test    # CI's check: unit tests, then signoff run on signoff/vco.toml

`make blocks` runs the block benches of the design review (coils, follower, RF pair
admittance, low-range tank) at tt, ss and ff.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and
the SKY130 PDK under $PDK_ROOT. Only SIGNOFF PASS, the last line of `signoff run`, is signed
off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

## Layout of the repository

| Path | Content |
|---|---|
| spice/ | one block a file: coil_tank, coil_rfnr, vco_core, vco_bias, and the top level vco |
| bench/ | ngspice testbenches |
| scripts/measure.py | frequency, envelope, wanted mode, start-up, power-up, bank step, power, band margin and stress extraction |
| signoff/ | the sign-off configuration, its locked limits and the open items |
| tests/ | unit tests of the measurement code, their cases, and the planted fault |
| doc/ | design notes and the design review table |

## CI

`.ci/run` installs make, builds the Python environment and calls `make test`, then prints
signoff/pending. One `signoff run` in the work tree took about 28 minutes on 8 cores (spec
1573 s, faults 111 s). A run of `.ci/run` on a clean clone has not been recorded yet.
