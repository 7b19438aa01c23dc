# cuelc: 2.45 GHz NMOS LC oscillator with an on-chip amplitude trim (SKY130)

cuelc is an analog macro for the local oscillator of a short-range radio: an NMOS
cross-coupled LC oscillator at 2.45 GHz on the SKY130 kit whose 500 mV differential peak
is set by a production trim of its tail current. A source-follower peak detector and a
StrongARM comparator tell a successive-approximation search (synthesisable SystemVerilog)
whether the tank's amplitude is above target; the 5-bit code it picks goes to fuse pins.
Every analog block is a hand-written SPICE subcircuit on kit devices, and the search runs
in the loop on transistors in ngspice through d_cosim and Verilator.

This is the first cut: every block as transistors and the trim loop closed, judged on the
schematic. The layout, the real-number model and its trim bench, and the logic's own
bench and flow are not built yet (see "Open items").

```
              vdd ── ct ┐  cuelc_coil: lumped 2 nH differential, Q 12 (outside the core)
                   tp ──┴── tn
   ┌────────────────┼───────┼──────────────────┐
   │ cuelc_core                                │──tp,tn──► cuelc_buf ──► lop,lon ──► mixer input
   │  cuelc_osc: nfet_01v8 pair + MIM tank     │──tp,tn──► cuelc_det ──det,thr──► cuelc_cmp ──cmp──┐
   │  cuelc_dac: 1.5 mA + 5-bit x 80 uA ◄─ iref│           ▲vbd ▲vthr ▲idet      ▲clkb   ▲ibuf     │
   └────────▲ en_a, b_a[4:0] ──────────────────┘                   (kit inv_2) ─┘                  │
            └─ kit buf_2 ◄─ en (system)      b[4:0] ◄─ cuelc_trim (SV; d_cosim) ◄── cmp ◄──────────┘
                                                          ├─► fuse_data[4:0], fuse_wr
                                                          ◄── clk, rst_n, start, fuse_code, fuse_valid
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and was made by
`signoff run signoff/cuelc.toml` in CI (`.ci/run` on a clean clone, 8 cores; the run in
doc/ci-time.md) at the corners the row names; tt_1v8_25, ss_1v7_m40 and ff_1v9_105 where it names none.
`signoff sim signoff/cuelc.toml BENCH --corner CORNER` reruns one bench at one corner.

| row | figure | limit | result (worst first) | corners | state |
|---|---|---|---|---|---|
| freq | freq.f_ghz, every code 0..31 | 2.2 to 2.7 GHz | 2.5926 (ff), 2.3239 (ss) | all three | met (schematic; judged after extraction once drawn) |
| startup | startup.t90_ns, code 0, seeded kick | <= 100 ns | 17.48 | ss_1v7_m40 | met (schematic) |
| amp_mid | freq.amp_mid_mv, code 16 (stretch, no limit) | - | 716.1 tt; 666.5 (ss) to 779.0 (ff) | all three | printed |
| det_err | detector.err_mv, 300 to 700 mV | <= 25 mV | 16.497 (ff); 11.399 (ss), 4.136 (tt) | all three | met |
| pushing | pushing.mhz_per_v | <= 50 MHz/V | 4.5699 | tt_1v8_25 | met (schematic) |
| power | function.power_mw, trimmed code | <= 16 mW | 5.466 | tt_1v8_25 | met |
| function_typ | function.amp_mv, search on transistors, logic in the loop | 450 to 550 mV | 497.03 (code 6) | tt_1v8_25 | met |
| function | function.amp_mv | 450 to 550 mV | 480.23 (ss, code 7); 494.15 (ff, code 4), 497.03 (tt) | all three | met |
| cmp_tdec (own) | comparator.tdec_ns at 0.7 V | <= 2 ns | 1.8087 | ss_1v7_m40 | met |
| buf_swing (own) | buf.swing_mv into the mixer-input model | >= 400 mV | 576.57 (ff); 669.27 (tt), 757.29 (ss) | all three | met |
| settle (own) | settle.settle_mv, 50 ns after each code step | <= 3 mV | 2.609 (ss); 1.959 (ff), 1.619 (tt) | all three | met |
| amp_hold (own) | hold.amp_mv, code searched at 1.8 V, 25 C and held | 450 to 550 mV | 470.19 (ff, 1.9 V, 105 C); 519.84 (tt, 1.7 V, -40 C) | all three | met |
| amp_trim, amp_trim_mc, amp_trim_tight | trim.amp_mv | 450 to 550 (470 to 530) mV | - | - | not built (needs the model) |
| model_err | model_check.err_pct | <= 5 % | - | - | not built |
| logic_bench, logic_reset | logic.* | 0 | - | - | not built |
| flow_violations, flow_setup, flow_hold | flow.* | 0, >= 0 ns | - | - | not built |

The planted detector fault (tests/faults/det_replica.patch: the replica follower pasted
from a det follower line, 8 um instead of 4 um, so it no longer copies the det path at
its peak) is caught by the det_err row at every corner. `signoff run` ends SIGNOFF
OPEN: every row that fails is on signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (read
`signoff help`); it is not part of this repository. `signoff run signoff/cuelc.toml`
runs every bench at the corners its rows name and holds each figure to the
specification's locked limits (signoff/cuelc.limits.toml). Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, signoff/pending, which CI prints; that is the state today.

## Set up and test

    make logic-lib     # builds the trim logic's Verilator library for d_cosim (from source)
    make test          # the project's own tests, then signoff run on each configuration

`.ci/run` does both on a clean clone (it installs the Debian packages it uses). `make typ`
runs the whole oscillator at typical and prints each trial code and decision, the final
code, amp_mv, f_ghz, power_mw and each block's supply current; `make corners` does that
at the three corners, `make hold` runs the fused-code hold bench. `make mc`, `make trim`,
`make layout`, `make model-check` and `make datasheet` stop with a message naming what
is missing.

Tools on PATH: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator 5, Yosys (read_slang),
signoff; the sky130A kit under $PDK_ROOT.

## Signal interface (top cell cuelc, spice/cuelc.spice)

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | macro supply: tank centre tap, detector, comparator, buffer, kit cells |
| vss | supply | 0 V | ground |
| en | in | digital, vdd | system enable of the tail current (active high), through a kit buf_2 |
| clk | in | digital, vdd | trim clock, 10 MHz; the kit inv_2 inside makes clkb for the comparator |
| b4..b0 | in | digital, vdd | tail code from cuelc_trim, MSB first, through kit buf_2 cells |
| iref | in | current | 40 uA at 25 C into the DAC's diode (bench reference) |
| idet | in | current | 10 uA into the detector's bias diode (own reference, R5) |
| ibuf | in | current | 20 uA into the buffer's bias diode (own reference, R5) |
| vbd | in | analog | detector follower gate bias, 1.45 V |
| vthr | in | analog | threshold follower gate: sets the trim target, 1.659 V |
| cmp | out | digital, vdd | comparator decision, 1 when the amplitude is above target, held by its SR latch |
| lop, lon | out | RF, 2.45 GHz | buffer outputs to the mixer's switch gates |
| tp, tn | inout | RF, 2.45 GHz | tank nodes (for probing; the coil connects here) |

cuelc_trim (rtl/cuelc_trim.sv): clk, rst_n (asynchronous, active low), start, cmp,
fuse_code[4:0], fuse_valid in; code[4:0], busy, done, fuse_data[4:0], fuse_wr out.

## Key parameters

Schematic figures from the same CI run unless the run column says otherwise. Min and max
are over the three corners (tt_1v8_25, ss_1v7_m40, ff_1v9_105).

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| oscillation frequency, codes 0..31 | 2.3239 | - | 2.5926 | GHz | freq, all corners |
| frequency at the trimmed code | 2.3367 (ss) | 2.4628 | 2.5994 (ff) | GHz | function, all corners |
| differential peak after the search | 480.23 (ss) | 497.03 | 497.03 (tt) | mV | function, all corners |
| differential peak, code held over 1.7 to 1.9 V and -40 to 105 C | 470.19 (ff) | - | 519.84 (tt) | mV | hold, all corners |
| power at the trimmed code (reference currents included) | 4.542 (ss) | 5.466 | 6.396 (ff) | mW | function, all corners |
| tail current, code 0 to 31 (design law, 40 uA reference at 25 C) | 1.5 | - | 3.98 | mA | cuelc_dac's sizing law, not a simulation |
| start-up to 90%, code 0 | - | 15.43 | 17.48 (ss) | ns | startup, ss_1v7_m40 in CI; tt by `signoff sim ... startup --corner tt_1v8_25` |
| frequency pushing | - | 4.5699 | - | MHz/V | pushing, tt_1v8_25 |
| detector error, 300 to 700 mV | 4.136 (tt) | - | 16.497 (ff) | mV | detector, all corners |
| comparator decision time at 0.7 V | 0.69 (ff) | 1.00 | 1.8087 (ss) | ns | comparator, ss_1v7_m40 in CI; tt and ff by `signoff sim` |
| buffer swing at the mixer input | 576.57 (ff) | 669.27 | 757.29 (ss) | mV | buf, all corners |
| settling 50 ns after a code step | - | 1.619 | 2.609 (ss) | mV | settle, all corners |
| search time: 5 trials and the result, 6 cycles of the 10 MHz clock | - | 600 | - | ns | cuelc_trim; `make logic-test` checks each trial cycle |

## Trim-error budget

The specification allows +-50 mV at the tank. Detector-side terms are referred to the tank
through the detector gain G, 0.336 at typical (detector bench; the plan assumed 0.38).

| term | +-mV at the tank | source |
|---|---|---|
| quantisation: half an LSB, threshold set half a typical LSB up | 10.5 | design (fast-corner LSB about 21 mV) |
| detector drift over corner and temperature at 500 mV | 3.7 (12 budgeted) | detector, all corners: -3.7 / -0.9 / -2.1 mV |
| comparator offset, 3 sigma | 7.8 | an 8-sample mismatch run of the comparator made during design, schematic (sigma 0.87 mV at det); outside CI, no make target repeats it yet |
| det/thr follower offset, 3 sigma | 27 (estimate) | kit matching figure, no mismatch run yet (open) |
| hold ripple and kickback at the decision | 0.9 | detector, kick 0.09 to 0.30 mV at det |
| model error at the picked code | 12.5 | design allowance; the model is not built yet |
| drift after fusing (code searched at 1.8 V, 25 C, held) | -22 / +24 | hold, all corners: ff 492.2 -> 470.2 / 516.5 mV, tt 497.0 -> 478.6 / 519.8, ss 498.0 -> 480.7 / 519.6 (1.9 V, 105 C / 1.7 V, -40 C) |

The linear sum, about 86 mV with the follower estimate (66 mV with the plan's 0.7 mV
follower sigma), exceeds +-50 mV; the root-sum-square is about 41 mV (31 mV). The rows that
judge the trim (amp_trim, amp_trim_mc, amp_hold) are simulated, not taken from this
table; the follower offset and the drift after fusing are the large terms, and the first
is not yet run under mismatch.

## Files

| path | what |
|---|---|
| spice/ | one subcircuit a file: cuelc_osc, cuelc_dac, cuelc_core, cuelc_coil, cuelc_det, cuelc_cmp, cuelc_buf, top cuelc |
| rtl/ | cuelc_trim.sv (the search), cuelc_trim_wrap.v (one-vector wrapper for d_cosim) |
| benches/ | plain ngspice decks, one a bench; benches/lib/ the bench-side parts |
| signoff/ | cuelc.toml (kind models), cuelc.limits.toml (locked copy), pending (open items) |
| mk/logic.mk | the Verilator library and the logic's tests |
| tests/cases/ | the d_cosim bit-order deck and its planted wiring slips |
| tests/faults/ | planted circuit faults for signoff's fault check |
| doc/ | review.md (R1..R11), notes.md (design failures), ci-time.md |
| doc/design_review.rst | the second review's cases and where they stand |

## Open items

signoff/pending lists each open item with its reason; CI prints it. In short:

- Not built yet: the real-number model (model/cuelc_model.sv) and its model_check bench;
  the trim bench on the model at every corner and mismatch sample (rows amp_trim,
  amp_trim_mc, amp_trim_tight); the logic's self-checking bench and Icarus reset test;
  the stock OpenROAD flow on cuelc_trim; the layout of the core and its extraction (freq,
  startup and pushing are judged on the schematic until then); the model, layout and
  logic faults; `make datasheet` (these tables stand in).
- Not run yet: det/thr follower offset under mismatch (estimated 3 sigma 27 mV at the
  tank against the plan's 6 mV, R2); the fused-code hold under mismatch samples.
- Known limits of this cut: the detector gain is 0.336 at typical, not the plan's 0.38, so
  the detector-side terms grow by about 13% at the tank; the searches end at codes 4 to 7
  (function) and 3 to 9 (hold), below the plan's 8 to 17, so little range is left below
  the fast corner's code; the DAC's 4 pF reservoir (about 2000 um2) is twice the tank's area; the tail
  reference must be PTAT (40 uA at 25 C, +0.335%/K), a requirement on the system's bias
  block, which the benches model with their own PTAT source; the trim-error budget's
  linear sum exceeds +-50 mV (see above).
- Settling after a code step is 2.61 mV at slow-cold against the 3 mV limit: little margin.
