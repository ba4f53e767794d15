Design review
=============

The plan was reviewed by reading and hand arithmetic before design work, and a second reading
added four cases. The table keeps each finding in the project's terms with the run that covers
it. "Run now" means the bench exists and runs in `signoff run`; "to come" means it is not built.
Figures are from the schematic at tt unless marked.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A 0.3 pF RF device with a capacitance ratio of 1.38 leaves the high range short of both
       band edges at the cap corners.
     - serious
     - Ratio sized from the whole high-range tank. The bank and varactor span 3.567 to
       4.056 GHz (low) and 4.515 to 5.221 GHz (high) at tt.
     - edges_high and edges_low at every corner, run now. The crossings are to come.
   * - A follower with a plain sink slews too slowly into 110 to 150 fF at 5 GHz.
     - serious
     - Push-pull sinks AC-coupled from the opposite tank node.
     - follower block bench (gain, lag, slew at 5.3 GHz), run by make blocks; swing_high and
       swing_low at ss, run now.
   * - Small-signal capacitances leave the model 1 to 4% off the transistors.
     - serious
     - Describing function of the active part, in the model, driven at the tank amplitude.
     - model_agreement, run now: at most 0.80% (ff) against the extracted transistors.
   * - The power budget counted the RF pair at DC.
     - serious
     - Averages taken while oscillating. 6.06 mW in the high range at tt.
     - power row, run now.
   * - A range change while running can carry the oscillation to the lower root near 2.5 to
       2.9 GHz.
     - serious
     - vco_bias holds vtail low for about 10 ns on every range change and releases it after
       vrf settles. Swing and start-up count only in the range's wanted mode, which is read
       from the rfg differential against the tank's (in phase and larger in the high range,
       small in the low range).
     - function at every corner, run now. The ramped-range start-up is to come.
   * - vrf noise pushes the high range through the pair's bias.
     - serious
     - vrf filtered (2 MOhm, 2 pF) with a 30 ns bypass. 4.72 nV/rtHz at 1 MHz from .noise of
       the bias block alone at tt. The model finds -56 to -82 MHz/V from vrf, so its term stays
       under -123 dBc/Hz. The tail's pushing (-1.2 to -1.7 GHz/V) was the larger one, and its
       filter was changed (design notes).
     - phase_noise with its pushing terms, run now.
   * - The hvt pair lacks overdrive at ss.
     - moderate
     - The pair is now a pfet_01v8 of standard threshold. vrf is 0.51 V at ss in the bias
       block's own bench.
     - startup_high at ss, run now.
   * - The off pair's gate node resonates near the low range.
     - moderate
     - L3 short, W = 80 um, on in the low range.
     - tank_low block bench, run by make blocks; edges_low, run now.
   * - MIM growth at cap high raises step over span.
     - moderate
     - Step over span 0.475 at tt, 0.56 at cap high in a block run of the bank alone, so the
       overlap stays above 40%.
     - code_overlap, run now: at least 52.1% (ss_hot) in the model at the tank amplitude.
   * - Tank peaks overstress the varactor, bank switches and the pair.
     - moderate
     - AC-coupled varactor, off bank nodes at vbank, pair drains on rfdrain.
     - stress_high and stress_low rows (at most 2.2 V), run now. 1.81 and 1.84 V at tt.
   * - Long transients overrun CI.
     - moderate
     - 150 ns start-up, 212 ns function and 30 ns edge runs. A step of the whole macro costs
       about 10 ms of one core, so a 150 ns start-up at 10 ps takes 4 to 5 minutes (design
       notes).
     - CI wall time in the README, run now.
   * - A models configuration never checks a drawn core.
     - moderate
     - The core has its own analog configuration, signoff/vco_core.toml.
     - DRC, LVS and extraction run now and pass; core_high_upper_edge misses at tt (pending).
   * - The plan's long-channel RF pair works near ten times its fT, which the quasi-static
       cards hide.
     - serious
     - Confirmed by splitting the channel into four segments (design notes). Fixed with a
       short-channel pair and a gate-source MIM, with L3 enlarged to 19.5 nH.
     - edges_high and startup_high, run now.
   * - The pair's drains on vss put 2.5 V across its channel at ff.
     - serious
     - Fixed. Drains return to rfdrain, held near 0.8 V in both ranges.
     - stress_high and stress_low rows, run now.
   * - An edge code can die while the edge row still reads a ringing frequency.
     - moderate
     - Fixed. An edge counts only if its swing over the last 5 ns is at least 0.9 of the 5 ns
       before and at least 200 mV. Start-up runs at code 0 with vtune 0 and at code 15 with
       vtune vdd, and reports the worst.
     - edges_high, edges_low, startup_high, startup_low, run now.
   * - The overlap row can pass with gaps because the varactor is taken small-signal.
     - moderate
     - The model drives the varactor and each bank bit at the tank amplitude, and its
       frequency is held to the transistors' at code 0 and code 15 of both ranges at each
       corner.
     - code_overlap and model_agreement, run now.

Review of the first transistor cut
----------------------------------

The first cut was run at the five locked corners, at further supply and temperature
conditions, and through power-up, range-ramp and block benches. Its findings, and the fix for
each, are below. Figures are from the extracted core unless marked.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - At ss, 1.62 V, 85 C neither range starts except high-range code 15. The loop gain was
       0.95 to 1.37 there.
     - serious
     - Wider gm pair, stronger followers and larger coupling MIMs (design notes). The loopgain
       block bench gives at least 2.01 on the schematic at ss_hot, 1.85 on the extracted core.
     - loopgain block bench per corner; startup_high and startup_low at ss_hot, run now.
   * - Band edges move 12 to 14% between the slowest and fastest conditions.
     - serious
     - Frequency ratio near 1.23 (high) and 1.20 (low) at tt on the extracted core, and at least
       2.0% margin at every edge and corner.
     - edges_high and edges_low at five corners, run now; the crossings by make crossings.
   * - The start-up windows reject wanted oscillation at ss and ff.
     - serious
     - The windows are replaced by a test of the mode itself: the rfg differential against the
       tank's, in phase and larger in the high range, small in the low range.
     - unit tests with a wanted record at 4.2 and 5.6 GHz and wrong-mode records; startup rows.
   * - Power-up with en high, or a 20 ns low pulse on en, leaves vtail low and vrf high for
       microseconds.
     - serious
     - The en delays power up in the just-enabled state (design notes).
     - powerup bench at every corner with the rows powerup_start and en_pulse_start, run now.
   * - The ibias pin sits at 1.43 V, leaving 0.19 V to the host's source at 1.62 V.
     - serious
     - The replica runs at the pair's current density, and the benches feed the pin from a
       pfet_01v8 mirror. The pin is at 1.25 V at ss.
     - ibias_headroom row from the powerup bench, run now.
   * - The RF pair cancels 29% of its branch's loss at tt and none at ff.
     - moderate
     - Not met. The pair is W = 16 um. With L3 at 19.5 nH on the schematic the share at
       4.9 GHz was 0.69 at tt, 0.55 at ss and 0.89 at ff, -40 C. After L3 went to 16.8 nH to
       re-centre the extracted high range it is 0.11 at tt and 0.24 at ff, -40 C, and at ss_hot
       and ff the branch's own loss nearly vanishes near 4.9 GHz (the gate node resonates with
       the L3 short's off capacitance inside the band), so the share is not defined there. The
       pair never cancels the whole loss, and the high range starts at every corner with a loop
       gain of at least 2.26, but the half-share target is open.
     - rfnr_admittance block bench per corner.
   * - A bank step from code 0 to 15 dips vgate by about 0.7 V.
     - moderate
     - The bank's off nodes have their own bias, vbank.
     - bankstep bench in both ranges at every corner with the row bank_step_swing, run now.
   * - The edge measurement has no mode test and passes a slowly decaying ring.
     - moderate
     - The same mode test as start-up, and an envelope limit found by extrapolation.
     - unit tests of a 60 ns ring and of limit cycles settling from above and below.
   * - Size comments disagree with the operating point.
     - moderate
     - Comments corrected against the oppoint bench (schematic, tt).
     - oppoint block bench per corner, run by make blocks with --schematic.

Review of the drawn core and the model
--------------------------------------

The landed design was read against its CI records. The rows below are this review's findings
with what was done. Figures come from `signoff sim` runs of the named bench on the extracted
core, on the working tree of the commit that follows this table.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Start-up was judged against its own last 10 ns while vtail was still creeping, so
       90% of the settled swing came microseconds after en at ss_hot.
     - serious
     - The start-up and power-up decks run a settled reference of the same code and corner,
       and the post times the start-up to 90% of its swing, reads 1000 ns when the record ends
       more than 2% from it, and takes the power from it. The bias was then rebuilt so that its
       filters stay settled (next section).
     - startup_high, startup_low and powerup at every corner; unit tests of the reference
       matching, the 2% check and the power.
   * - vco_bias holds 216 transistors and its vgate and vvar follow fractions of vdd.
     - moderate
     - vco_bias is rebuilt with 78 transistors, 80 since the power-up fill (next section). vgate now returns to a copy of
       the pin at its current density and vvar still divides vdd; both stay on whenever ibias
       flows (design notes, Bias that keeps its filters settled).
     - pushing at every corner, no row.
   * - Supply pushing of the high range was not measured.
     - moderate
     - pushing bench: a 50 mV vdd step while the centre code runs, and a second run at the
       stepped supply from its own operating point. At tt it reads 27.0 MHz/V across the step
       and -47.7 MHz/V between the two operating points, where every bias node has settled at
       its supply.
     - pushing at every corner, no row.
   * - At the low-to-high range change the L3 short's gate edge drives rfgp and rfgn to
       vdd + 0.73 V at ff_cold, and stress was checked only on start-up records and only
       across terminals.
     - serious
     - The short is driven through 40 kOhm from range_buf. The stress post reads every
       source and drain against its body on the start-up, function, bank-step and power-up
       records, with rows at 2.2 V and 0.3 V. The worst junction is now elsewhere: bank
       switch diffusions go 0.68 V under vss at ff_cold where the centre code changes with the
       range and 0.52 V at ss_hot through bank steps, and a level-shifter pfet drain is 0.39 V
       over its body at ss in the power-up record. These three rows stand in signoff/pending.
     - stress and junction rows on every record that passes a mode change; unit tests at
       0.35 and 0.25 V for an nfet and a pfet.
   * - The coil's noise parameter was named seed, and a hand run of a noisy deck did not
       repeat signoff's draw.
     - minor
     - Named noise_rms; each noisy deck states the seed that signoff's own line overrides.
     - every start-up, function, power-up and bank-step deck.

Review of the bias plan
-----------------------

The plan keeps every filter at its settled level whenever ibias flows and gates the core
through joins. Its review found B1 to B5 before the build, and the build found the rest. The
rows are judged on the extracted core with the schematic bias block.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1: the L3 centre tap (0.57 pF) slews from vdd through the 20 uA replica for 25 ns,
       so a 10 ns restart ends with the RF pair off.
     - serious
     - Seven replica units at the same density pull the tap down for 8 ns, the replica
       lands it, and the tail is released after those 8 ns.
     - startup_high at every corner; the function record's range changes.
   * - B2: at power-up ibias arrives late and the filters need 50 to 130 ns to fill.
     - serious
     - A window timed by a mirrored reference current bypasses both filter resistors (at
       least 150 ns; it outlasts the 300 ns power-up record at every corner). The diodes
       alone still slewed the filters for 60 ns after supply-good, so a tail boost (three
       more diode units fed by fifteen more source units) and the rf boost fill both filters
       early in the window through pmos joins that the timer fades out; the diodes then land
       them through the bypasses (design notes, Power-up slewed by the diodes).
     - powerup_start, en_pulse_start and filters_powerup at every corner.
   * - B3: a switch in the tail's source draws 60 to 70 fC from the filter at each closing.
     - serious
     - No source switch. The tail gates are pre-driven from the diode and joined 55 ns after
       the tail is released, once the core has settled.
     - filters rows on the start-up, function, bank-step and power-up records.
   * - B4: a bank bit whose switch opens before its bias node rises swings under vss.
     - serious
     - Each bias node is lifted from vbank by an nfet on the bank input, the gate falls
       through the slow inverter after a per-bit delay and rises through an 8 um pfet; no n-well
       sits on vbank (design notes, Bank bits switched out of order). The bank-step junction at
       ff_cold is 0.299 V against 0.3 V, so the margin is 1 mV.
     - junction_function, junction_bankstep, junction_powerup.
   * - B5: a join of 3.3 kOhm would add almost its whole noise to the tail gates.
     - serious
     - The tail join is a pfet_01v8_lvt of 34 um, 420 Ohm at ss and 380 Ohm at ss_hot, and
       the rf join an nmos of 150 to 400 Ohm behind 2 kOhm. The model's noise runs take vtail
       and vrf at the gate side of the joins, so their noise is in the pushing terms.
     - phase_noise at every corner.
   * - Standard switches at the tail diode's 0.94 V are off at ss, 1.62 V and -40 C.
     - serious
     - lvt pmos switches, each in its own n-well.
     - startup_high and startup_low at ss.
   * - The join's switching charge kicks the tail gates and lifts the L3 short's stress at
       ff_cold to 2.27 V.
     - serious
     - Full-size dummy on the filter side, sharp gate edges a gate delay apart, wells on a
       node of their own. The stress at ff_cold is back under 2.2 V with little margin.
     - stress_high at ff_cold.
   * - The tap pull-up leaks into the joined rf filter at ff and the filter's settled level
       moves 31 mV from its standby level.
     - moderate
     - hvt pull-ups.
     - filters_startup_high at ff.
   * - The rf replica's sinks mirrored the tail diode, whose node dips in the pre-drive.
     - moderate
     - The rf sinks copy the ibias pin.
     - startup_high at every corner.
   * - The follower outputs drift for 50 ns after en and pull vgate 0.6 to 0.8% through the
       pair's gate couplings.
     - moderate
     - The sink bias reaches the sinks through 0.5 kOhm instead of 5 kOhm, so the sinks and
       the outputs settle within the pre-drive (design notes, Sink bias behind 5 kOhm).
     - filters_startup_high and filters_startup_low at every corner.
   * - The rf join's channel and a tap landed through nmos switches that see its 2f0 ripple
       lift the rf filter 0.4 to 0.5% at each closing.
     - moderate
     - 2 um join devices and 0.2 pF on the tap side of the 10 kOhm (design notes, Residue of
       the joins). At ff the rf filter still ends 0.6% high after a bank step.
     - filters_bankstep and filters_function at every corner.
   * - Each close and open of the tail's join leaves the tail filter 0.2 to 0.3% low at tt,
       ff and ff_cold; three in 230 ns leave it 1.08% low at ff.
     - moderate
     - Not removed: the dummy's size and a later pull do not change it, and the swapped pull
       order takes a fifth off. It relaxes through the filter's 10 us; filters_function stays
       open (design notes, Residue of the joins).
     - filters_function at every corner.
   * - The filter rows need a settled level; an operating point of the oscillating macro
       is not that level.
     - moderate
     - Each deck writes an operating point with en high, which the filters post reads. A
       1 us run at ff_cold from that point showed no drift of either filter.
     - unit tests of the filters post.

Review of the phase-noise estimate
----------------------------------

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The sinks took the tail diode unfiltered (53 nV/rtHz, 0.6 GHz/V); the estimate lacked
       the term: -91.1 dBc/Hz at ss_hot.
     - serious
     - Sinks joined to the tail filter; every bias node counted. -98.6 at ss_hot, open after
       three changes.
     - phase_noise at every corner
   * - Bank-step swing, leakage and power-up start-up were stated beyond their benches' codes,
       vtune and ramp.
     - minor
     - Conditions named in the README and datasheet.
     - bankstep, standby, powerup

Block bench figures
-------------------

Made by `signoff sim signoff/vco.toml BENCH --corner CORNER` on the extracted core (the
operating point on the schematic, with --schematic), when commit dfb3b74 added this table. They
have not been run since, on the bias rebuild or on commit 2416301, whose sink bias and varactor
gate resistors (21 kOhm) differ. The loop gain is the core's negative conductance over the tank's loss where the tank
admittance is real, at code 0 with vtune 0 and code 15 with vtune vdd. The follower bench drives
the tank at 0.5 V a side and 5.3 GHz. The RF share is the pair's conductance over the L3
branch's own loss at 4.9 GHz (rfnr_admittance).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_hot
     - ff
     - ff_cold
   * - Loop gain, high range, code 0 / 15
     - 3.53 / 4.19
     - 3.18 / 4.11
     - 2.26 / 2.98
     - 3.73 / 4.35
     - 5.53 / 5.89
   * - Loop gain, low range, code 0 / 15
     - 3.07 / 3.32
     - 2.72 / 2.86
     - 2.05 / 2.17
     - 3.52 / 3.82
     - 4.61 / 5.01
   * - Follower gain and lag
     - 0.90, 44 deg
     - 0.88, 46 deg
     - 0.80, 51 deg
     - 0.93, 41 deg
     - 0.99, 38 deg
   * - Low-range tank at code 8, mid vtune (Ohm, differential)
     - 707
     - 603
     - 598
     - 796
     - 810
   * - RF pair share of the branch loss at 4.9 GHz
     - 0.11
     - 0.13
     - not defined
     - not defined
     - 0.24

The operating point at tt (schematic, oppoint bench): gm pair 1.13 mA and 12.1 mS a device,
tail 2.27 mA, followers and sinks 0.82 mA, followers 9.0 mS, RF pair 0.26 mA and 1.5 mS, the
rfdrain clamp 0.53 mA. The gate and sink resistors are 5.35 kOhm, the bank bias resistors
53.8 kOhm and the varactor gate resistors 64.7 kOhm. ibias sits at 1.19 V and vgate at 1.43 V.

Behavioural model
-----------------

The model bench ran at the five corners in the clean-clone CI run of commit 2416301, on the
extracted core. The overlap and agreement rows are met at every corner and the phase noise at
every corner but ss_hot. The phase noise is an estimate from .noise at the bias point, the ISF
of one transistor transient, the pushing of every bias node from steady transistor runs, and
one transient with tones near 2f0 on the tail gate (datasheet, Phase noise), because ngspice has no
periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ss_hot
     - ff
     - ff_cold
   * - Least overlap of adjacent codes (%)
     - 59.6
     - 53.0
     - 52.1
     - 65.2
     - 65.0
   * - Phase noise at 1 MHz, worst in-band point (dBc/Hz)
     - -100.4
     - -101.0
     - -98.6
     - -100.3
     - -101.6
   * - Worst in-band code of the high range
     - 13
     - 15
     - 15
     - 11
     - 9
   * - Worst frequency error against the transistors (%)
     - 0.91
     - 0.93
     - 0.80
     - 0.92
     - 0.91
   * - Sinks' own noise term (dBc/Hz)
     - -105.4
     - -105.4
     - -102.5
     - -105.2
     - -108.5
   * - Core devices term (dBc/Hz)
     - -108.1
     - -111.1
     - -105.8
     - -109.3
     - -111.7
   * - Tail's own noise term (dBc/Hz)
     - -106.8
     - -108.7
     - -107.5
     - -106.0
     - -105.2
   * - vtail pushing (GHz/V, transistors)
     - -0.71
     - -0.62
     - -0.64
     - -0.74
     - -0.93
   * - Sink bias pushing (GHz/V, transistors)
     - 0.54
     - 0.60
     - 0.71
     - 0.53
     - 0.43
   * - ISF rms
     - 0.64
     - 0.44
     - 0.66
     - 0.57
     - 0.51
   * - ISF mean (printed, not in the sum)
     - 0.010
     - 0.016
     - -0.199
     - -0.063
     - -0.038

The phase noise misses the specification's -100 dBc/Hz at ss_hot by 1.4 dB and the stretch goal
of -106 dBc/Hz at tt by 5.6 dB. The ISF's mean is printed only: the core is symmetric about its
tank axis, so differential noise is not up-converted at first order, and the fit's mean moves
with the phases that the 16 injections happen to take (design notes, Phase-noise estimate).

The model's frequency error is largest at code 15 with vtune at vdd in the high range (-0.62
to -0.80%, always below the transistors). In the CI run before the tail diode change its differential
amplitude there was 0.03 to 0.05 V below the transistors', which accounts for only part of it, so the rest is capacitance that
the describing function with a pure sine on the tank does not see.

Open findings on the benches
----------------------------

These were found while the CI benches were made shorter and are not fixed:

- The power-up bench leaves 66 to 75 ns between supply-good and the en pulse. A start-up
  slower than about 75 ns reads 1000 ns (a fail) if no oscillation is seen by 170 ns, but a
  start-up that has partly grown by then reads early and could pass, so the bench cannot read
  a start-up near its 100 ns limit.
- The function bench's off current (off_ua, which no row judges) is now the standby current,
  because the bias stays on with en low: 279 uA at tt, read 32 to 52 ns after en falls. The
  bench runs 232 ns, so that the filter rows can read 50 ns after en falls.
- The model's driven runs read 6 cycles since the same change (8 before). The two halves of
  that window now differ by up to 16.5% (ss), 3.5 to 6.6% at the other corners, where the
  8-cycle window gave 1.7% at tt; at tt the largest difference is the 3.9 GHz drive point
  just above the L3 branch's series resonance, and at ss the point was not looked up. The
  model's rows moved by at most 0.03 points against the 8-cycle run of the earlier CI
  (overlap 53.0 to 52.9% at ss, frequency error 0.76 to 0.79% at ff_cold, phase noise the
  same to the tenth).
- The seeded tank noise (25 ps samples) makes the number of time steps depend on the largest
  step in a way that is not monotonic, and a breakpoint can leave steps short enough that
  11-digit output repeats a time. The start-up, power-up, bank-step and function decks write 17
  digits.

Crossings
---------

`make crossings` runs the shortest benches at the crossings of the specification's ranges
(bench/crossings.toml) on the extracted core. It was run once, outside CI, on commit b2ac211,
before the bias rebuild and the new bank drivers of commit 06b3414, and has not been run on them
or on the power-up fill of commit 4f10cf0
(the tail filter, boost and tail diode of the present design), in part alongside the CI run
that the README names: every bench at every crossing ran. Every row met its limit at every
crossing, except that `signoff sim` also holds the power row, which the specification sets at
tt alone, to 12 mW at the crossings: startup_high at the two 1.98 V, -40 C and 85 C crossings
with res and cap high read 12.8 and 13.4 mW, and the script lists those two runs as failed.
Their other figures are in the table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - edges_high fmin / fmax (GHz)
     - edges_low fmin / fmax (GHz)
     - startup_high time (ns), swing (mV), stress (V)
     - startup_low time (ns), swing (mV), stress (V)
     - loop gain at code 0, high / low
   * - ss, 1.98 V, -40 C, res and cap high
     - 4.118 / 5.204
     - 3.276 / 3.988
     - 31.4, 1073, 2.02 (12.8 mW)
     - 30.6, 927, 2.05
     - 4.49 / 3.62
   * - ff, 1.62 V, 85 C, res and cap low
     - 4.443 / 5.348
     - 3.629 / 4.268
     - 26.5, 834, 1.72
     - 24.9, 831, 1.70
     - 3.04 / 2.98
   * - ss, 1.62 V, -40 C, res and cap low
     - 4.468 / 5.352
     - 3.637 / 4.255
     - 27.5, 795, 1.76
     - 26.9, 730, 1.68
     - 3.67 / 3.15
   * - ss, 1.98 V, 85 C, res and cap low
     - 4.457 / 5.333
     - 3.634 / 4.254
     - 22.8, 1038, 2.08
     - 22.1, 1003, 2.06
     - 3.42 / 2.97
   * - ff, 1.98 V, 85 C, res and cap high
     - 4.088 / 5.196
     - 3.268 / 3.999
     - 32.5, 1089, 2.03 (13.4 mW)
     - 31.5, 1013, 2.05
     - 3.50 / 3.31
   * - ff, 1.62 V, 85 C, res and cap high
     - 4.069 / 5.151
     - 3.256 / 3.971
     - 37.5, 751, 1.67
     - 36.0, 724, 1.68
     - 2.74 / 2.70
