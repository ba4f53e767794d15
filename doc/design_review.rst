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
     - Describing function of the active part, in the model.
     - model_agreement, to come (the model is not built).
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
       the bias block alone at tt.
     - phase_noise with its pushing terms, to come.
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
     - code_overlap, to come.
   * - Tank peaks overstress the varactor, bank switches and the pair.
     - moderate
     - AC-coupled varactor, off bank nodes at vbank, pair drains on rfdrain.
     - stress_high and stress_low rows (at most 2.2 V), run now. 1.81 and 1.84 V at tt.
   * - Long transients overrun CI.
     - moderate
     - 150 ns start-up, 300 ns function and 30 ns edge runs. A 150 ns start-up takes about
       45 s of one core.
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
     - Not built yet. The model must take the varactor at the tank amplitude and compare span
       and step with transistor transients at each corner.
     - code_overlap, to come.
