# cuelc: 2.45 GHz NMOS LC oscillator with an on-chip amplitude trim (SKY130)

cuelc is an analog macro for the local oscillator of a short-range radio: an NMOS
cross-coupled LC oscillator at 2.45 GHz on the SKY130 kit whose 500 mV differential peak
is set by a production trim of its tail current. A source-follower peak detector and a
StrongARM comparator tell a successive-approximation search (synthesisable SystemVerilog)
whether the tank's amplitude is above target, and the 5-bit code it picks goes to fuse
pins. Every analog block is a hand-written SPICE subcircuit on kit devices. The core (the
pair, its MIM tank and the tail DAC) is drawn by a klayout.db script, checked by DRC and
LVS, and simulated from its extracted layout in every bench. The search runs in the loop
on transistors in ngspice through d_cosim and Verilator.

The real-number model and its trim bench, the logic's own bench and flow, and the
datasheet are not built yet (see "Open items").

```
              vdd ── ct ┐  cuelc_coil: lumped 2 nH differential, Q 12 (outside the core)
                   tp ──┴── tn
   ┌────────────────┼───────┼──────────────────┐
   │ cuelc_core (drawn, extracted)             │──tp,tn──► cuelc_buf ──► lop,lon ──► mixer input
   │  cuelc_osc: nfet_01v8 pair + MIM tank     │──tp,tn──► cuelc_det ──det,thr──► cuelc_cmp ──cmp──┐
   │  cuelc_dac: 1.5 mA + 5-bit x 80 uA ◄─ iref│           ▲vbd ▲vthr ▲idet      ▲clkb   ▲ibuf     │
   └────────▲ en_a, b_a[4:0] ──────────────────┘                   (kit inv_2) ─┘                  │
            └─ kit buf_2 ◄─ en (system)      b[4:0] ◄─ cuelc_trim (SV; d_cosim) ◄── cmp ◄──────────┘
                                                          ├─► fuse_data[4:0], fuse_wr
                                                          ◄── clk, rst_n, start, fuse_code, fuse_valid
```

## Results

Figures below were made by `.ci/run` on a clean clone (8 cores, `signoff run` on each
configuration, the run recorded in doc/ci-time.md) at tt_1v8_25, ss_1v7_m40 and
ff_1v9_105 unless the row names fewer corners. The view column says what was simulated:
"extracted" where the core (pair, tank, tail DAC) comes from its merged extraction and
the other blocks from their schematics, "schematic" where no drawn block takes part.
`signoff sim signoff/cuelc.toml BENCH --corner CORNER` reruns one bench at one corner.

| row | figure | limit | result (worst first) | corners | view | state |
|---|---|---|---|---|---|---|
| freq | freq.f_ghz, every code 0..31 | 2.2 to 2.7 GHz | 2.5813 (ff), 2.3284 (ss); tt 2.4454 to 2.4585 | all three | extracted | met |
| startup | startup.t90_ns, code 0, seeded kick | <= 100 ns | 17.31 | ss_1v7_m40 | extracted | met |
| amp_mid | freq.amp_mid_mv, code 16 (stretch, no limit) | - | 755.4 tt; 717.8 (ss) to 801.4 (ff) | all three | extracted | printed |
| det_err | detector.err_mv, 300 to 700 mV | <= 25 mV | 21.12 (ss); 17.87 (ff), 4.93 (tt) | all three | schematic | met |
| pushing | pushing.mhz_per_v, code 5 | <= 50 MHz/V | 5.69 | tt_1v8_25 | extracted | met |
| power | function.power_mw, searched code | <= 16 mW | 5.758 | tt_1v8_25 | extracted | met |
| function_typ | function.amp_mv, search on transistors, logic in the loop | 450 to 550 mV | 497.66 (code 5) | tt_1v8_25 | extracted | met |
| function | function.amp_mv | 450 to 550 mV | 470.32 (ss, code 5); 505.46 (ff, code 4), 497.66 (tt) | all three | extracted | met |
| cmp_tdec (own) | comparator.tdec_ns at 0.7 and 1.2 V | <= 2 ns | 1.8087 | ss_1v7_m40 | schematic | met |
| buf_swing (own) | buf.swing_mv into the mixer-input model | >= 400 mV | 576.57 (ff); 669.27 (tt), 757.29 (ss) | all three | schematic | met |
| settle (own) | settle.settle_mv, 50 ns after each code step | <= 3 mV | 2.915 (ss); 2.870 (tt), 2.645 (ff) | all three | extracted | met |
| amp_hold (own) | hold.amp_mv, code searched at 1.8 V, 25 C and held | 450 to 550 mV | 455.90 (ff, 1.9 V, 105 C); 528.28 (tt, 1.7 V, -40 C) | all three | extracted | met |
| trip (own) | trip.trip_mv, six mismatch samples a corner | 481.5 to 535.5 mV | 525.75 (ff); 491.75 (ss); tt 505.75 to 512.25 | all three | schematic | met |
| cmp_offset (own) | comparator.offset_mv, six mismatch samples a corner | -2.5 to 2.5 mV | -1.873 (ff); -1.702 (ss), -1.677 (tt) | all three | schematic | met |
| det_const (own) | detector.const_drift_mv | <= 2 mV | 0.0006 | tt_1v8_25 | schematic | met |
| cmp_noise (own, stretch) | cmp_noise.cmp_noise_mv, .noise estimate | <= 0.3 mV | 0.191 (ff); 0.155 (tt), 0.128 (ss) | all three | schematic | printed |
| dac_law (core.toml) | dac.law_err_pct, codes 0, 1, 15, 16, 31 | -5 to 5 % | -1.773 (ss); -0.25 to -0.85 elsewhere | all three | extracted | met |
| det_err_crossings (crossings.toml) | detector.err_mv | <= 25 mV | 11.44 | ss 1.7 V 105 C, res and cap high | schematic | met |
| function_crossings (crossings.toml) | function.amp_mv | 450 to 550 mV | 484.39 (code 9) | ff 1.9 V 105 C, res and cap high | extracted | met |
| amp_trim, amp_trim_mc, amp_trim_tight | trim.amp_mv | 450 to 550 (470 to 530) mV | - | - | - | not built (needs the model) |
| model_err | model_check.err_pct | <= 5 % | - | - | - | not built |
| logic_bench, logic_reset | logic.* | 0 | - | - | - | not built |
| flow_violations, flow_setup, flow_hold | flow.* | 0, >= 0 ns | - | - | - | not built |

signoff prints the rows of signoff/cuelc.toml and signoff/crossings.toml as "met on the
schematic", because the lumped coil and the kit's standard cells in those decks have no
layout. The core in them is its extraction. signoff/core.toml ends SIGNOFF PASS with DRC,
LVS and extraction of the drawn core (15510 um2, 1570 fF of wiring).

Two planted faults ([[fault]] entries) are caught: the detector's replica pasted from a
det follower line (tests/faults/det_replica.patch) by det_err at every corner, and a DAC
unit wired to the wrong leg in the layout script (tests/faults/layout_dac_unit.patch) by
LVS. The planted wiring slips of the d_cosim bit-order deck are caught by
`make logic-test`, and the measurement scripts' deliberate test bugs by `make bench-test`
and `make det-test`. `signoff run signoff/cuelc.toml` ends SIGNOFF OPEN: every row that
fails is on signoff/pending.

Under mismatch (`make mc`, six fixed seeds a corner, doc/mc.md) the closed loop gives
468.6 to 511.8 mV and the fused code 454.5 to 542.0 mV, and the trip's 3 sigma over 30
seeds is 11.7 to 12.6 mV. The crossings of the specification's ranges are in
doc/crossings.md.

![The drawn core: the pair between the two tank MIM halves on the left, the tail DAC's unit array and device row in the middle, the DAC reservoir on the right](doc/layout.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (read
`signoff help`); it is not part of this repository. `signoff run signoff/NAME.toml` runs
every bench at the corners its rows name and holds each figure to its limit: the
specification's locked limits (signoff/cuelc.limits.toml) and the project's own rows.
Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, signoff/pending, which CI prints. That is the
state today.

| configuration | kind | what it judges |
|---|---|---|
| signoff/cuelc.toml | models | the whole macro at tt_1v8_25, ss_1v7_m40 and ff_1v9_105, every locked row, the own rows and the detector fault; the core from its extraction |
| signoff/core.toml | analog | the drawn core: DRC, LVS, extraction, the tail DAC's law at the three corners, the planted layout fault |
| signoff/crossings.toml | models | the crossings of the specification's ranges where a row once failed (doc/crossings.md) |

## Set up and test

    make typ     # the whole oscillator at typical: trial codes, final code, amp_mv, f_ghz, power_mw
    make test    # the project's own tests, then signoff run on every configuration

`.ci/run` runs `make test` on a clean clone (it installs the Debian packages it uses).
`make test` builds the trim logic's Verilator library, draws the core and merges the
fingers of its extracted netlist before the sign-off runs. Other targets: `make corners`
(the whole oscillator at the three corners), `make hold` (the fused-code hold bench),
`make mc` (fixed-seed mismatch, doc/mc.md), `make layout` (the core drawn and checked),
`make layout-png`. `make trim`, `make model-check` and `make datasheet` stop with a
message naming what is missing.

Tools on PATH: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator 5, Yosys (read_slang),
Magic, netgen, KLayout with its Python module, signoff; the sky130A kit under $PDK_ROOT.

## Signal interface (top cell cuelc, spice/cuelc.spice)

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | macro supply: tank centre tap, detector, comparator, buffer, kit cells |
| vss | supply | 0 V | ground |
| en | in | digital, vdd | system enable of the tail current (active high), through a kit buf_2 |
| clk | in | digital, vdd | trim clock, 10 MHz; the kit inv_2 inside makes clkb for the comparator |
| b4..b0 | in | digital, vdd | tail code from cuelc_trim, MSB first, through kit buf_2 cells |
| iref | in | current | 40 uA at 25 C, PTAT (+0.335%/K), into the DAC's diode |
| idet | in | current | 10 uA into the detector's bias diode |
| ibuf | in | current | 20 uA into the buffer's bias diode |
| vbd | in | analog | detector follower gate bias, 1.45 V |
| vthr | in | analog | threshold follower gate, sets the trim target, 1.632 V |
| cmp | out | digital, vdd | comparator decision, 1 when the amplitude is above target, held by its SR latch |
| lop, lon | out | RF, 2.45 GHz | buffer outputs to the mixer's switch gates |
| tp, tn | inout | RF, 2.45 GHz | tank nodes (the coil connects here) |

cuelc_trim (rtl/cuelc_trim.sv): clk, rst_n (asynchronous, active low), start, cmp,
fuse_code[4:0], fuse_valid in; code[4:0], busy, done, fuse_data[4:0], fuse_wr out.

## Key parameters

Figures from the CI run above unless the run column says otherwise. Min and max are over
the three corners (tt_1v8_25, ss_1v7_m40, ff_1v9_105). "extracted" marks runs with the core
from its extraction.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| oscillation frequency, codes 0..31 | 2.3284 (ss) | 2.4454 to 2.4585 | 2.5813 (ff) | GHz | freq, all corners, extracted |
| frequency at the searched code | 2.3368 (ss) | 2.4556 | 2.5812 (ff) | GHz | function, all corners, extracted |
| differential peak after the search | 470.32 (ss) | 497.66 | 505.46 (ff) | mV | function, all corners, extracted |
| differential peak, code held over 1.7 to 1.9 V and -40 to 105 C | 455.90 (ff, hot) | - | 528.28 (tt, cold) | mV | hold, all corners, extracted |
| amplitude step per code near the searched code | 21.5 (ss) | 22.9 | 25.1 (ff) | mV | freq, all corners, extracted (codes 4 to 7) |
| power at the searched code (reference currents included) | 4.746 (ss) | 5.758 | 6.851 (ff) | mW | function, all corners, extracted |
| start-up to 90%, code 0 | 13.85 (ff) | 15.51 | 17.31 (ss) | ns | startup, ss_1v7_m40 in CI; tt and ff by `signoff sim ... startup --corner C`, extracted |
| frequency pushing, code 5 | - | 5.69 | - | MHz/V | pushing, tt_1v8_25, extracted |
| detector gain G | 0.3154 (ff) | 0.3325 | 0.3451 (ss) | - | detector, all corners, schematic |
| detector reading error, 300 to 700 mV | 4.93 (tt) | - | 21.12 (ss) | mV | detector, all corners, schematic |
| trip amplitude, no mismatch | 495.25 (ss) | 509.75 | 522.75 (ff) | mV | trip, all corners, `signoff sim`, schematic |
| trip amplitude, 3 sigma under mismatch | 11.7 (ss) | 12.1 | 12.6 (ff) | mV | trip, 30 samples a corner, `make mc`, schematic |
| comparator offset, six samples | -1.873 | - | 0.608 | mV | comparator, all corners, schematic |
| comparator input noise (estimate from .noise, clocked circuit) | 0.128 (ss) | 0.155 | 0.191 (ff) | mV rms | cmp_noise, all corners, schematic |
| comparator decision time at 0.7 V | 0.685 (ff) | 1.005 | 1.8087 (ss) | ns | comparator, ss_1v7_m40 in CI; tt and ff by `signoff sim` |
| buffer swing at the mixer input | 576.57 (ff) | 669.27 | 757.29 (ss) | mV | buf, all corners, schematic |
| settling 50 ns after a code step | 2.645 (ff) | 2.870 | 2.915 (ss) | mV | settle, all corners, extracted |
| tail current law error, codes 0, 1, 15, 16, 31 | -1.773 (ss) | -0.85 to -0.76 | -0.25 (ff) | % | dac, core.toml, extracted |
| core area, drawn | - | 15510 | - | um2 | signoff/core.toml |
| search time: 5 trials and the result, 6 cycles of the 10 MHz clock | - | 600 | - | ns | cuelc_trim; `make logic-test` checks each trial cycle |

## Trim-error budget

The specification allows +-50 mV at the tank. Detector-side terms are referred to the
tank through the detector gain G, 0.3325 at typical. The trip (the tank amplitude at which
the comparator flips) is set half a typical LSB above 500 mV, and the search ends at the
largest code whose amplitude is below the trip.

| term | +-mV at the tank | source |
|---|---|---|
| quantisation: half an LSB | 12.5 | freq, all corners, extracted: 21.5 to 25.1 mV a code near the searched code |
| trip drift over process, supply and temperature | 13.8 | trip, no mismatch: 495.25 / 509.75 / 522.75 mV (ss / tt / ff); 506.25 to 524.25 mV at the five crossings |
| comparator and follower offsets, 3 sigma | 12.6 | trip, 30 mismatch samples at each corner (`make mc`, doc/mc.md) |
| comparator noise, 3 sigma | 1.4 | cmp_noise, tt: 0.155 mV rms at the input, an estimate from .noise (the comparator is clocked) |
| decision error in the loop | 8 | function, all corners and crossings: decisions that disagree with det - thr by up to 2.6 mV at det (doc/crossings.md) |
| model error at the picked code | 12.5 | design allowance; the model is not built yet |
| drift after fusing (code searched at 1.8 V, 25 C, then held) | -31 / +35 | hold, all corners, extracted: tt 497.7 -> 472.1 / 528.3 mV, ss 483.6 -> 459.2 / 512.6, ff 484.8 -> 455.9 / 516.6 (1.9 V, 105 C / 1.7 V, -40 C); -24 to -31 / +29 to +35 over the mismatch samples of `make mc` |

The linear sum is about 96 mV and the root-sum-square about 44 mV, against +-50 mV. The rows that judge the trim (function, amp_hold, later amp_trim and
amp_trim_mc) are simulated, not taken from this table. The drift after fusing is the
largest term, and the trip's window row (trip) holds the detector-side terms that it sees.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a file: cuelc_osc, cuelc_dac, cuelc_core, cuelc_coil, cuelc_det, cuelc_cmp, cuelc_buf, top cell cuelc |
| layout/ | core.py draws cuelc_core with klayout.db; render.py makes doc/layout.png |
| rtl/ | cuelc_trim.sv (the search), cuelc_trim_wrap.v (one-vector wrapper for d_cosim) |
| benches/ | plain ngspice decks, one a bench; benches/lib/ the bench-side sources and the measurement scripts |
| signoff/ | cuelc.toml, core.toml, crossings.toml, cuelc.limits.toml (locked copy), pending (open items) |
| tools/ | merge_fingers.py, which merges the fingers of Magic's netlist into one device each; slip_test.sh, which runs a known-answer deck and then each of its deliberate test bugs |
| mk/ | make fragments: logic, layout, extraction, bench and detector tests, mismatch run |
| tests/ | test_merge_fingers.py; cases/ the known-answer decks and their deliberate test bugs; faults/ the planted faults |
| doc/ | design_review.rst (review table), notes.md (sizing and design failures), crossings.md, mc.md, ci-time.md, layout.png |

## Open items

signoff/pending lists each open item with its reason, and CI prints it. In short:

- Not built yet: the real-number model (model/cuelc_model.sv) and its model_check bench;
  the trim bench on the model at every corner and mismatch sample (rows amp_trim,
  amp_trim_mc, amp_trim_tight); the logic's self-checking bench and Icarus reset test; the
  stock OpenROAD flow on cuelc_trim; the model and logic faults; `make datasheet` (these
  tables stand in).
- The trim-error budget's linear sum exceeds +-50 mV. The drift after fusing grew to
  -31 / +35 mV with the extracted core and the resized detector, and the held code gives
  455.9 mV at ff, 1.9 V, 105 C (454.5 mV in the worst mismatch sample of `make mc`), a few
  mV inside the limit.
- Two decisions of the search disagree with the sign of det - thr by 1.4 and 2.6 mV at det
  (function at ss_1v7_m40 and at the crossing ss 1.7 V -40 C with res and cap low). At
  ss_1v7_m40 the search ends one code low (470.3 mV). The cause is not traced yet.
- The code range: with the extracted core 500 mV falls near codes 4 to 5 at typical, and
  at the cold crossings with the capacitors low code 0 already gives 486 to 495 mV. What
  would recentre the range, an architecture change, is in doc/mc.md.
- Settling 50 ns after a code step is 2.92 mV at slow-cold against the 3 mV limit. At
  typical it rose from 1.62 mV on the schematic to 2.87 mV extracted, and only part of
  that rise is traced (doc/notes.md, core layout).
- signoff labels the rows of the models configurations "on the schematic" because the
  lumped coil and the kit's standard cells have no layout, although the core in them is
  extracted.
- The detector draws 0.255 mA (0.46 mW at 1.8 V), five times its first cut, to follow the
  search's code steps and to match its followers. Its MIM area is about 5000 um2.
- The tail reference must be PTAT (40 uA at 25 C, +0.335%/K), a requirement on the
  system's bias block, which the benches model with their own PTAT source.
- The DAC's 4 pF reservoir (about 2000 um2) is larger than the tank.
