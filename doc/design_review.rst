Design review
=============

The plan was reviewed three times: before any circuit existed (R1 to R11, and S1 from a
second reading of the plan), after the whole circuit first landed (D1 to D6), and before
the core was drawn and the model added (E1 to E5), then the tuning plan (G1 to G5), the
landing that drew the core (H1 to H4) and the tuning landing (J1 to J10). J4 (CI time) is
made here; J1 to J3 and J5 to J10 belong to the redesign of the tuning cells and are not
made yet. Every finding is kept below with its
severity, the fix and the test or run that covers it. Figures are from the schematic
unless the row says extracted. A run named as ``BENCH, CORNER`` is
``signoff sim signoff/cuelc.toml BENCH --corner CORNER``; "CI" is the last whole
``signoff run`` recorded in doc/ci-time.md.

Severity is high where a locked row would fail, medium where an own row or the trim budget
would fail, and low where only the project's upkeep suffers.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - high
     - The search read the previous decision, because one clock edge served the
       comparator and the logic.
     - The logic changes the code on the clk rise and samples cmp at the next rise. The
       comparator evaluates on clkb, and its SR latch holds cmp. The code has 50 ns to
       settle.
     - function, tt_1v8_25 prints each trial code, its decision and det - thr before the
       sampling rise: every decision has the sign of det - thr for its own code.
       ``make logic-test`` checks the trial order against a scripted comparator.
   * - R2
     - high
     - Comparator and follower offsets were budgeted as if the detector gain were 1.
     - Every detector-side term is referred to the tank through G. The threshold path
       and comparator are sized for matching (D1).
     - G is printed by the detector bench at every corner. CI: G 0.3325 / 0.3451 / 0.3154 (tt / ss / ff).
       Own rows cmp_offset (six samples a corner, -1.87 to 0.61 mV against +-2.5) and trip
       (D1). The trim bench measures G and the comparator's offset in place at every
       corner and sample, on the oscillating tank: G 0.3441 / 0.3590 / 0.3254, offset
       -2.00 / -3.44 / -0.77 mV at det. amp_trim_mc, six samples a corner: 469.1 to
       512.5 mV (limit 450 to 550). The budget table in the README is filled from runs.
   * - R3
     - high
     - Comparator kickback on a bare follower output, and det_err measured unloaded.
     - rep and thr copy the det path (same hold capacitor and resistor). The detector
       bench loads the detector with a cuelc_cmp clocked at 10 MHz.
     - detector, all corners: kick_mv printed at 500 mV. CI: kick_mv 1.37 / 2.09 / 0.68 mV at det (tt / ss / ff), det_err met.
   * - R4
     - high
     - The peak-detection offset's temperature term is not carried by a DC replica.
     - rep and thr run near the current density that the det followers reach at a
       500 mV peak.
     - det_err at the three corners and at the crossings, the reading error at 500 mV
       printed at each. CI: error at 500 mV -4.4 / 6.1 / -16.1 mV (tt / ss / ff); worst error
       over the range 21.1 mV (ss). At the five crossings 7.4 to 18.2 mV (doc/crossings.md).
   * - R5
     - medium
     - One bias pin fed two blocks' input diodes.
     - Separate references idet and ibuf.
     - function, tt_1v8_25 prints each block's supply current beside its own bench's.
   * - R6
     - high
     - The DAC saw an inverted code and enable.
     - Non-inverting kit buffers, active-high pins, en from the system.
     - function, tt_1v8_25 prints the tail current at the final code against the DAC's
       table (freq bench).
   * - R7
     - high
     - model_err at high codes, where the pair's on device enters triode at the peak and
       no model flag fires.
     - Model flags for V_p above the pair's V_T less 50 mV and for a above 0.8, besides
       tail saturation.
     - model_check, tt_1v8_25 prints valid_codes and each code's error: codes 0 to 13
       valid (pair_triode from code 14, 695 mV on the model), worst error 1.43% at code 0
       (row model_err, limit 5%). ``make model-test`` checks each flag on a case where it
       must fire and one where it must not.
   * - R8
     - high
     - Start-up at slow-cold took about 105 to 115 ns, because en charged the mirror gate.
     - en drives a series switch in every leg, and the mirror gate stays biased.
     - startup, ss_1v7_m40 prints the tail-on time beside t90. CI: tail on 1.42 ns, t90 17.31 ns at ss_1v7_m40, extracted (limit 100).
   * - R9
     - high
     - A symmetric oscillator enabled in common mode never starts in simulation.
     - The seeded trrandom kick, sized from .noise, in every deck that runs the
       oscillator, and a started-and-settled check that voids a run.
     - startup prints the peak with the kick and with the kick at zero (365 mV against
       5e-9 V at tt). Every oscillator bench prints its settled check.
   * - R10
     - high
     - det and thr below an NMOS StrongARM's input range at slow-cold.
     - vbd about 1.45 V. The comparator works from 0.7 to 1.2 V at every corner.
     - comparator, all corners: offset and decision time at 0.7 and 1.2 V. Row cmp_tdec.
   * - R11
     - medium
     - A whole sign-off run would take 55 to 150 minutes on 2 cores.
     - At most 150 CPU-minutes a run. Cheap characterisation, few extracted devices,
       faults on short rows.
     - doc/ci-time.md: each bench's runs x simulated ns x seconds. CI (``.ci/run`` on a clean
       clone of 4b246a5, 8 cores): 45:25 for ``make test``, the runs of cuelc.toml about
       166 CPU-minutes, over the 150 aimed at (the trim bench's 21 runs take 3821 s). Open:
       the trim's comparator bisection is the part to shorten.
   * - S1
     - high
     - A part is trimmed once at 1.8 V and 25 C and its code fused, but every search ran
       at its corner's own supply and temperature, so the drift after fusing was unseen.
       With a constant reference the fused code gave 678 mV at -40 C and 366 mV at 105 C.
     - The tail reference is PTAT (40 uA at 25 C, +0.335%/K), which tracks the coil's
       metal. The remaining drift is a line of the trim budget.
     - Own row amp_hold (hold bench, every corner). CI: 455.9 to 528.3 mV over the three corners, extracted. Under mismatch:
       ``make mc``, doc/mc.md.
   * - D1
     - high
     - The trip amplitude spread 492 to 544 mV under 16 mismatch samples at tt (3 sigma
       42 mV at the tank) against 9 mV budgeted for every offset together.
     - Every follower at L = 0.5 um. det followers 24 / 0.5 um, rep and thr
       160 / 0.5 um (80 um2), 392 fF coupling, 2.74 pF holds, sinks at L = 8 um
       (15 uA for det, 120 uA for rep and thr). The comparator is unchanged (offset
       sigma 0.8 to 1.0 mV).
     - Own row trip (trip bench, six samples at each corner, window 481.5 to 535.5 mV).
       CI: tt 505.75 to 512.25, ss 491.75 to 497.75, ff 519.25 to 525.75 mV. ``make mc``,
       30 samples a corner: 484.25 to 530.75 mV, 3 sigma 12.1 / 11.7 / 12.6 mV (tt / ss / ff), doc/mc.md.
   * - D2
     - high
     - det_err 26.9 mV at ss, 1.7 V, 105 C with res and cap high (limit 25 mV).
     - rep and thr widened at the same current until det - rep at 500 mV holds within a
       few mV from -40 to 105 C. The crossing is kept as the row det_err_crossings of
       signoff/crossings.toml.
     - Row det_err_crossings in signoff/crossings.toml: 11.44 mV in CI. Every
       crossing 7.4 to 18.2 mV (doc/crossings.md). The closed loop that failed at ff,
       1.9 V, 105 C, res and cap high (445.5 mV, before the detector's sinks were doubled) is
       the row function_crossings: 484.39 mV in CI.
   * - D3
     - medium
     - The search ended at codes 2 and 3 at ss, 1.7 V, -40 C with res and cap low and at
       ff, 1.9 V, -40 C, leaving little range below.
     - No limit moves. The margin under mismatch is recorded, and the change that would
       recentre the range is described in doc/mc.md.
     - ``make mc`` (doc/mc.md) and the crossings (doc/crossings.md). With the
       extracted core the search ends at codes 4 and 5 at the three corners and at codes 0
       and 1 at the cold crossings with the capacitors low. Still open.
   * - D4
     - medium
     - det_err was judged against typical constants that nothing regenerated.
     - The typical gain and offset are typed into the detector bench beside the command
       that prints them. The bench prints const_drift_mv, the worst reading error that
       stale constants cause, and the own row det_const holds it to 2 mV at tt.
     - Own row det_const: 0.0006 mV in CI. With the constants typed before the
       detector was resized it printed 3.14 mV.
   * - D5
     - medium
     - A factor of 2 or a sign slip in a bench's measure lines would pass unseen.
     - The measures are control scripts in benches/lib with known-answer decks in
       tests/cases and planted slips.
     - ``make bench-test``: 35 known-answer checks and 13 deliberate test bugs
       caught. ``make det-test``: 36 checks and 12 deliberate test bugs caught. Both run in
       ``make test``.
   * - D6
     - low
     - Cells opened with long narratives, and there were two document folders and two
       review tables.
     - Cells, benches and RTL rewritten to the house style, the narrative moved to
       doc/notes.md, one folder doc/ and this one table.
     - Reading the files. Style is not checked in CI.
   * - E1
     - high
     - The hold bench on an extracted core with one device a finger would take about
       2,070 s a corner, and the whole run about 280 CPU-minutes.
     - tools/merge_fingers.py joins the fingers of each device of Magic's netlist
       (450 fingers into 50 devices) and keeps all 358 of its capacitors. signoff/cuelc.toml
       simulates that netlist; signoff still checks the layout's LVS. The DAC's switches,
       dummies and NAND PMOS are drawn in fingers of up to 10 um. The pair keeps 4 um
       fingers for gate resistance.
     - doc/ci-time.md: the function deck holds 159 MOSFETs with the merged core,
       against 559 with Magic's netlist. CI (``.ci/run`` on a clean clone of bed0a03, 8 cores): 26:31 wall,
       6408 CPU-s, with every row that CI ran before still in it.
   * - E2
     - medium
     - The trim bench would carry the idle core through every characterisation, about
       141 CPU-minutes.
     - Reuse the oscillator's own transients and record CPU a sample.
     - The two fit transients give the peaking term and the detector's two points; the
       comparator's bisection runs 30 ns each. trim: about 200 CPU-s a sample, 21 runs
       (doc/ci-time.md).
   * - E3
     - high
     - Every trim and model_check run would be voided by a device parameter that the
       extracted core does not have.
     - Validity flags from node voltages and terminal currents, each with a known-answer
       test.
     - The flags read the .op table (tail potential, tank potential and current at each
       code) and the DAC diode at two currents. ``make model-test``: each flag fires and
       stays quiet on a known case.
   * - E4
     - medium
     - A model-moving fault planted in the drawn core's schematic catches nothing,
       because the layout is simulated.
     - Plant it in a block still simulated as its schematic, caught by a row judged on
       the model.
     - [[fault]] top_buf_supply: the output buffer fed from the tank's strap in the top
       cell (a schematic), caught by model_err (19.69% at tt on a patched copy, limit
       5%). A first candidate, the detector on the
       tank's strap, was not caught: the peaking term fitted at two codes absorbed the
       offset it put into the tail currents (doc/notes.md).
   * - E5
     - medium
     - The model line of the trim budget was held by no row, the comparator's noise had
       no line, and six seeds bound a 3 sigma loosely.
     - An own row on the model's error at the picked code, a .noise estimate of the
       comparator, and a 30-sample trip run in ``make mc``.
     - Stretch row cmp_noise: 0.128 to 0.191 mV rms at the input, an estimate from
       .noise. The 30-sample trip run is in ``make mc``. Own rows model_err_pick and
       model_err_pick_mc: 0.005 to 1.59 mV at the picked code (limit 12.5).
   * - G1
     - medium
     - A code fused at 2.45 GHz moves about -30 to -47 mV at 2.402 GHz and +19 to +31 mV
       at 2.480 GHz, more than the trim budget has left.
     - cuelc_trim corrects the code when the band changes: from the code in use, one LSB a
       clock toward the target until the decision flips (doc/notes.md, channel
       correction). The trim bench runs the correction on the model and the code it
       reaches on transistors at the bands for 2.402 and 2.480 GHz.
     - Own rows channel and (stretch) channel_fused on the trim bench at the three
       corners. CI at 870e4af: channel 474.73 to 519.83 mV (450 to 550), channel_fused
       458.11 to 519.82 mV. The logic bench checks the correction against the model in
       both directions, at both ends and during a search (``make logic-bench``). The
       correction in the loop after the hold is the bench hold_channel, outside CI for
       its run time (signoff/pending, ``make hold-channel``).
   * - G2
     - high
     - A varactor referred to the tank's DC level turns K_VCO into supply pushing.
     - Both varactor sides are AC-coupled; the coupled plates sit at vss through kit
       poly and the gates on fractions of vtune, so every DC level comes from vss and
       vtune only. The pushing bench drives vtune from a vss-referred source through a
       loop-filter impedance.
     - pushing, tt_1v8_25 at the picked band and the trimmed code (code 11): 9.49 MHz/V in CI at 870e4af
       (limit 50 MHz/V).
   * - G3
     - medium
     - The tuning benches would add about 9,700 simulated ns against 3,780 saved.
     - Bands from one .ac a band with one offset from each bench's own first transient;
       K_VCO from short runs at their own operating points; the phase-noise impulses in
       one run plus one reference; the trim bench's characterisation shortened (fits
       32 ns, comparator runs 17 ns, each checked against the longer runs at tt); the
       channel correction after the hold out of CI.
     - doc/ci-time.md: about 650 CPU-minutes of sign-off runs in CI at 870e4af; after
       J4, ``make test`` took 27:31 (1651 s) and 181.5 CPU-minutes of user time in CI at
       8897e83. The budget of 150 CPU-minutes is not met (signoff/pending, ci_time).
   * - G4
     - medium
     - Overlap judged on the model hides a gap of about 14 MHz or fails a good bank.
     - model_check holds the model to 0.5% on frequency and to 1 MHz on each step
       between the checked bands and on the varactor's span, over bands 0, 5, 7, 8, 10
       and 15 at vtune 0.4, 0.85 and 1.3 V; the tune bench judges the 7 to 8 carry on
       transistors at every locked corner.
     - Own rows model_f, model_step and model_span (tt, CI at 8897e83: 0.0219%, 0.705
       MHz and 0.306 MHz, met, after the model took a second varactor table with every
       bank bit on; 1.116 MHz at band 0 before, doc/notes.md) and tune_carry (three
       corners, CI at 8897e83: 38.70 to 49.62% against 30).
   * - G5
     - medium
     - The bank's Q, the coverage and the trimmed code were judged without the tank
       bus.
     - cuelc_tune carries floorplan estimates of the bus from the core to the bank and
       varactor (0.3 ohm and 0.04 nH a side, named as estimates) until they are drawn into
       the core.
     - tune rows with the estimates in: q_bank 52.6 to 60.7 at the locked corners
       (limit 40), coverage in doc/crossings.md. The drawn bus is later work.
   * - H1
     - medium
     - The comparator seemed to decide 2 to 3.4 mV low at det in the loop, so at ss the
       search ended a code low.
     - The offset is the comparator's own with det holding its peak, and the trip bench
       shows it too. The trip bench had read its trip 3 mV high (a 10 ps step) and on the
       drive's peak, 1.3% above the loaded tank's. It now runs at 5 ps and judges the tank's
       peak, and vthr moves to 1.635 V to put the trip back on 508.5 mV.
     - trim against trip, at det: +0.38 / +0.12 / +1.25 mV (tt / ss / ff, ``signoff sim
       ... trim --samples 0 --schematic`` and ``... trip --samples 0``, before the kick
       moved to 100 ps steps; not run again since). ff misses 1 mV (signoff/pending); the
       split of that gap is in doc/notes.md.
   * - H2
     - medium
     - The in-place bisection reached about 5 mV either side, and one mismatch sample got
       no code.
     - Six halvings over +-12 mV about det = thr, to 0.4 mV, with no more runs, and an
       error when the decision does not flip.
     - trim, every corner and sample in CI: the decision flipped inside the window at
       every corner and sample in CI at 8897e83, at -4.57 to +0.21 mV at det.
   * - H3
     - medium
     - The fused code held at 1.9 V and 105 C reached 449.6 mV in a mismatch sample.
     - Not made in this change: the tail reference's slope is still +0.335%/K. The bank's
       finer step and the higher trip raise the searched amplitude.
     - hold, three corners, CI at 8897e83: 474.77 to 519.34 mV, drift after fusing
       -7.0 / +6.4 (ss), -4.9 / +6.9 (tt) and +2.5 / +9.3 mV (ff), hot / cold, against
       -24 to -31 / +29 to +35 before the bank; least margin 24.8 mV (ss, 1.9 V, 105 C).
       The hold under mismatch with the bank and the slope change are not made
       (signoff/pending, hold_drift).
   * - H4
     - medium
     - CI on a 2-core machine took 98:40 before any tuning bench.
     - As G3, and the three sign-off configurations run side by side.
     - doc/ci-time.md: CI at 8897e83, 27:31 for ``make test`` (1651 s) on 8 cores and 181.5 CPU-minutes
       of user time; the CPU budget is not met
       (signoff/pending, ci_time). No 2-core run was made.
   * - J4
     - medium
     - ``.ci/run`` on a clean clone of 806cd42 took 63:32 on 8 cores and 21,682 s of
       user time; the hold at ff alone about 28 minutes.
     - The start-up kick steps every 100 ps in every bench (its low-frequency density
       kept). The loop benches pick their band from a short probe at a fused code, so the
       search runs once, and the held runs' clock rises first at 50 ns. The trip and
       comparator benches were shortened, the detector and bank faults are judged at
       typical, the unit tests run four at a time, and the side configurations run at
       low priority. Each change was checked against the old deck at tt (doc/notes.md,
       "Run time of the benches").
     - ``.ci/run`` on a clean clone of 8897e83: 27:31 for ``make test`` (1651 s) and 181.5
       CPU-minutes of user time. The longest run, hold at one
       corner, took 561 s. The 150 CPU-minutes are not reached (signoff/pending,
       ci_time).
