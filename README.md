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

A real-number SystemVerilog model (model/cuelc_model.sv) follows the clipped-sinusoid
amplitude law of Hen-ngam and Mahatanakul, "A Simple and Accurate Formula for Oscillating
Amplitude of CMOS LC Differential Oscillator" (sections 3.2 and 4), and carries the
detector's gain and offset and the comparator's offset. The trim bench characterises the
whole circuit in place at each corner and mismatch sample, runs the search of cuelc_trim
on the model in Icarus, and runs the picked code on transistors. The logic has a
self-checking bench around the model, an Icarus reset test and the kit's stock OpenROAD
flow. doc/datasheet.md is generated from a whole sign-off run by `make datasheet`.

```
              vdd ── ct ┐  cuelc_coil: lumped 2 nH differential, Q 12 (outside the core)
                   tp ──┴── tn ──── tank bus (estimated R, L) ──┬──────────────────────────┐
   ┌────────────────┼───────┼──────────────────┐  cuelc_bank: 4-bit switched MIM ◄─ k_a[3:0] ◄─ kit buf_2 ◄─ k3..k0 (PLL)
   │ cuelc_core (drawn, extracted)             │  cuelc_var: lvt varactor, AC-coupled ◄─ vtune (PLL loop filter)
   │  cuelc_osc: nfet_01v8 pair + MIM tank     │──tp,tn──► cuelc_buf ──► lop,lon ──► mixer input
   │  cuelc_dac: 1.5 mA + 5-bit x 80 uA ◄─ iref│──tp,tn──► cuelc_det ──det,thr──► cuelc_cmp ──cmp──┐
   └────────▲ en_a, b_a[4:0] ──────────────────┘           ▲vbd ▲vthr ▲idet      ▲clkb   ▲ibuf     │
            │                                                            (kit inv_2) ─┘            │
            └─ kit buf_2 ◄─ en (system)      b[4:0] ◄─ cuelc_trim (SV; d_cosim) ◄── cmp ◄──────────┘
                                                          ├─► fuse_data[4:0], fuse_wr
                                                          ◄── clk, rst_n, start, fuse_code, fuse_valid, band (k3..k0)
```

## Results

Figures below were made by `.ci/run` on a clean clone of commit 8897e83 (8 cores, HOME
empty, `signoff run` on each configuration side by side; the run is recorded in
doc/ci-time.md) at tt_1v8_25, ss_1v7_m40 and ff_1v9_105 unless the row names fewer
corners. Every bench that runs the oscillator picks its own band for 2.45 GHz at vtune
0.85 V. The view column says what was simulated: "extracted" where the core (pair, tank,
tail DAC) comes from its merged extraction and the other blocks, the bank and the varactor
from their schematics, "schematic" where no drawn block takes part.

| row | figure | limit | result (worst first) | corners | view | state |
|---|---|---|---|---|---|---|
| freq | freq.f_ghz, every code 0..31 | 2.2 to 2.7 GHz | 2.4385 (ss) to 2.4773 (ff); tt 2.4592 to 2.4756 | all three | extracted | met |
| startup | startup.t90_ns, code 0, seeded kick | <= 100 ns | 18.12 | ss_1v7_m40 | extracted | met |
| amp_mid | freq.amp_mid_mv, code 16 (no limit) | - | 599.4 tt; 582.8 (ff) to 608.2 (ss) | all three | extracted | printed |
| det_err | detector.err_mv, 300 to 700 mV | <= 25 mV | 21.12 (ss); 17.87 (ff), 4.92 (tt) | all three | schematic | met |
| pushing | pushing.mhz_per_v, code 11, vtune through the loop filter; core on the coil with the bank and varactor, 93 fF a side in place of the detector and buffer inputs; the whole macro's pushing was not run | <= 50 MHz/V | 9.51 | tt_1v8_25 | extracted | met |
| power | function.power_mw, searched code | <= 16 mW | 6.755 | tt_1v8_25 | extracted | met |
| function_typ | function.amp_mv, search on transistors, logic in the loop | 450 to 550 mV | 504.81 (code 12) | tt_1v8_25 | extracted | met |
| function | function.amp_mv | 450 to 550 mV | 487.27 (ss, code 10); 511.19 (ff, code 13), 504.81 (tt) | all three | extracted | met |
| amp_trim | trim.amp_mv, code picked on the model, run on transistors | 450 to 550 mV | 488.02 (ss, code 10); 511.84 (ff, code 13), 506.31 (tt, code 12) | all three | extracted | met |
| amp_trim_mc | trim.amp_mv, six mismatch samples a corner | 450 to 550 mV | 475.92 (ss, sample 2); ss 475.9 to 495.6, tt 492.8 to 512.4, ff 509.3 to 524.9 | all three | extracted | met |
| amp_trim_tight (stretch) | trim.amp_mv, no mismatch | 470 to 530 mV | 488.02 (ss) | all three | extracted | met (printed) |
| model_err | model_check.err_pct, every code the model marks valid (0 to 22) | <= 5 % | 4.48 (code 0) | tt_1v8_25 | model against extracted | met |
| logic_bench, logic_reset | logic.failures, logic.reset_unknowns | 0 | 0 of 2024; 0 of 55 | no analog corner | RTL in Icarus | met |
| flow_violations, flow_setup, flow_hold | flow.* | 0; >= 0 ns; >= 0 ns | 0; 2.218 ns (slow); 0.099 ns (fast) | the flow's slow and fast corners, 5% derate | routed | met |
| tune_cover_hi, tune_cover_lo (own) | tune.cover_hi_ghz, tune.cover_lo_ghz | >= 2.495; <= 2.390 GHz | 2.6306 (ss); 2.3109 (ff) | all three | extracted | met |
| tune_overlap, tune_carry (own) | tune.overlap_pct, tune.carry_overlap_pct | >= 30 % | 39.37 (ss); 38.70 (ss, bands 7 and 8 on transistors) | all three | extracted | met |
| tune_kvco_* (own) | tune.kvco_min/max_mhz_v, kvco_ratio | 15 to 80 MHz/V; <= 3 | 35.23 to 75.65; 1.97 (ff) | all three | extracted | met |
| q_bank (own) | tune.q_bank, code 15 with the bus estimates | >= 40 | 52.65 (ss) | all three | schematic bank | met |
| channel (own) | trim.channel_mv, 2.402 and 2.480 GHz settings, correction on the model | 450 to 550 mV | 478.10 (ss); up to 522.39 (ff) | all three | extracted | met |
| channel_fused (own, stretch) | trim.channel_fused_mv, searched code alone | 450 to 550 mV | 461.24 (ss, 2.402 GHz); up to 522.39 (ff) | all three | extracted | met (printed) |
| pn_1mhz (own) | phase_noise.pn_1mhz_dbc, ISF estimate, band 7, code 11 | <= -110 dBc/Hz | -114.60 (FoM -176.0, Leeson -121.5) | tt_1v8_25 | extracted | met |
| model_f, model_step, model_span (own) | model_check.*, bands 0, 5, 7, 8, 10, 15 at vtune 0.4, 0.85, 1.3 V | <= 0.5 %; <= 1 MHz; <= 1 MHz | 0.0219 %; 0.705 MHz; 0.306 MHz | tt_1v8_25 | model against extracted | met |
| model_err_pick, model_err_pick_mc (own) | trim.model_err_mv at the picked code | <= 12.5 mV | 0.915 (ff, sample 2); 0.061 to 0.915 | all three, six samples each | model against extracted | met |
| same_chip (own) | trim.same_chip_ppm | <= 10 ppm | 2.71 (ss, sample 3) | all three, six samples each | extracted | met |
| cmp_tdec (own) | comparator.tdec_ns | <= 2 ns | 1.809 | ss_1v7_m40 | schematic | met |
| buf_swing (own) | buf.swing_mv | >= 400 mV | 576.57 (ff); 669.27 (tt), 757.29 (ss) | all three | schematic | met |
| settle (own) | settle.settle_mv, a search near code 13 | <= 3 mV | 6.67 (ss, 16 to 8); 2.19 (tt), 2.18 (ff) | all three | extracted | missed (pending) |
| amp_hold (own) | hold.amp_mv, code searched at 1.8 V, 25 C, held at the band picked there | 450 to 550 mV | 474.77 (ss, 1.9 V, 105 C); ss 474.8 to 488.2 (code 10 searched at 481.8), tt 499.9 to 511.8 (code 12 at 504.8), ff 512.6 to 519.3 (code 13 at 510.0) | all three | extracted | met |
| hold_fused_channel (own, stretch) | hold.fused_channel_mv | 450 to 550 mV | 459.88 (ss, 2.402 GHz, 1.9 V, 105 C); 468.30 (tt) and 479.27 (ff) there; 501.89 (ss), 522.25 (tt) and 537.84 (ff) at 2.480 GHz, 1.7 V, -40 C | all three | extracted | printed |
| trip (own) | trip.trip_mv on the loaded tank's peak, six samples a corner | 481.5 to 535.5 mV | 490.23 (ss); ss 490.2 to 496.2, tt 504.0 to 510.5, ff 517.8 to 524.2 | all three | schematic | met |
| cmp_offset (own) | comparator.offset_mv, six samples a corner | -2.5 to 2.5 mV | -1.873 to 0.608 | all three | schematic | met |
| det_const (own) | detector.const_drift_mv | <= 2 mV | 0.0043 | tt_1v8_25 | schematic | met |
| det_err_tt, tune_overlap_tt (own) | detector.err_mv, tune.overlap_pct at typical, for the planted faults | <= 25 mV; >= 30 % | 4.92; 51.34 | tt_1v8_25 | schematic; extracted | met |
| cmp_noise (own, stretch) | cmp_noise.cmp_noise_mv, .noise estimate of a clocked circuit | <= 0.3 mV | 0.191 (ff); 0.155 (tt), 0.128 (ss) | all three | schematic | printed |
| dac_law (core.toml) | dac.law_err_pct | -5 to 5 % | -1.773 (ss); -0.25 elsewhere at best | all three | extracted | met |
| det_err_crossings (crossings.toml) | detector.err_mv | <= 25 mV | 11.44 | ss 1.7 V 105 C, res and cap high | schematic | met |
| function_crossings (crossings.toml) | function.amp_mv | 450 to 550 mV | 503.33 | ff 1.9 V 105 C, res and cap high | extracted | met |
| tune_cover_*_crossings (crossings.toml) | tune.cover_hi_ghz, tune.cover_lo_ghz | >= 2.495; <= 2.390 GHz | 2.5024 (ff 1.9 V 105 C rc high); 2.4072 (ss 1.7 V -40 C rc low) | five crossings | extracted | lo missed (pending) |

The channel correction in the loop after the hold (hold_channel, out of CI for its run
time, `signoff sim signoff/cuelc.toml hold_channel --corner CORNER`, extracted, run with
the KLU solver that the decks had for a while, whose figures agreed with Sparse to 0.003
mV) holds
486.4 / 483.7 / 502.4 mV at 2.480 GHz, 1.7 V, -40 C and 509.0 / 495.8 / 513.2 mV at 2.402
GHz, 1.9 V, 105 C (tt / ss / ff), against 522.2 / 501.9 / 537.8 and 468.3 / 459.9 / 479.3
mV with the fused code alone.

signoff prints the rows of signoff/cuelc.toml and signoff/crossings.toml as "met on the
schematic", because the lumped coil, the bank, the varactor and the kit's standard cells in
those decks have no layout. The core in them is its extraction. signoff/core.toml ends
SIGNOFF PASS with DRC, LVS and extraction of the core (tank MIM halves of 9.3 um).

The code-0 amplitude at the picked band is 304.4 / 316.9 / 277.1 mV (tt / ss / ff, freq
bench), 233 mV or more below 550 mV. It was not run at the crossings.

Five planted faults ([[fault]] entries) stand in the configurations: the detector's
replica pasted from a det follower line (det_replica, by det_err_tt), a DAC unit wired to
the wrong leg in the layout script (layout_dac_unit, by LVS), the comparator's sense
inverted in the trim logic (logic_cmp_sense, by logic_bench), the output buffer fed from the
tank's supply strap (top_buf_supply, by model_err_pick_tt) and bank bit 2 wired with bit 3's
units (bank_bit_units, by tune_overlap_tt). All five were caught in the CI run at
8897e83. det_replica and bank_bit_units are judged at typical alone: on patched copies
at tt det_err read 296.2 mV and the least overlap -120.9%, and each slip fails its row at
every corner.

![The drawn core: the pair between the two tank MIM halves on the left, the tail DAC's unit array and device row in the middle, the DAC reservoir on the right](doc/layout.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (read
`signoff help`); it is not part of this repository. `signoff run signoff/NAME.toml` runs
every bench at the corners its rows name and holds each figure to its limit: the
specification's locked limits (signoff/cuelc.limits.toml) and the project's own rows.
Only its last line `SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, signoff/pending, which CI prints. With the
band bank and varactor in, the list is not empty (see "Open items"), so signoff/cuelc.toml
and signoff/crossings.toml end SIGNOFF OPEN, not PASS, and no release is cut. The
datasheet, doc/datasheet.md, and its plots in doc/datasheet/ were generated by `make
datasheet` from the sign-off run of signoff/cuelc.toml in the CI run at 8897e83.

| configuration | kind | what it judges |
|---|---|---|
| signoff/cuelc.toml | models | the whole macro at tt_1v8_25, ss_1v7_m40 and ff_1v9_105 at the band each bench picks for 2.45 GHz, every locked row, the own rows, the tuning rows, the channel rows, phase noise, the trim on the model, the model against transistors (amplitude and frequency), the logic's bench, reset test and flow, and the detector, logic, model and bank faults; the core from its extraction |
| signoff/core.toml | analog | the drawn core: DRC, LVS, extraction, the tail DAC's law at the three corners, the planted layout fault |
| signoff/crossings.toml | models | the crossings of the specification's ranges where a row once failed, and the tuning coverage at all five (doc/crossings.md) |

## Set up and test

    make typ     # the whole oscillator at typical: trial codes, final code, amp_mv, f_ghz, power_mw
    make test    # the project's own tests, then signoff run on every configuration

`.ci/run` runs `make test` on a clean clone (it installs the Debian packages it uses).
`make test` builds the trim logic's Verilator library, draws the core and merges the
fingers of its extracted netlist before the sign-off runs. Other targets: `make corners`
(the whole oscillator at the three corners), `make hold` (the fused-code hold bench),
`make mc` (fixed-seed mismatch, doc/mc.md), `make layout` (the core drawn and checked),
`make layout-png`, `make trim CORNER=ss_1v7_m40` (the trim on the model at one corner; it
prints the trials and the code), `make model-check` (the model against transistors at
typical), `make flow` (the stock OpenROAD flow of cuelc_trim into build/flow) and
`make datasheet` (doc/datasheet.md and its plots from the last `signoff run
signoff/cuelc.toml`, in build/signoff/cuelc).

Tools on PATH: ngspice 45 (XSPICE, d_cosim, vlnggen), Verilator 5, Icarus Verilog 13,
Yosys (read_slang), OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Magic,
netgen, KLayout with its Python module, signoff; the sky130A kit under $PDK_ROOT.
matplotlib, which the datasheet generator imports, is installed from PyPI into build/venv
by `make venv` (pinned in tools/datasheet-requirements.txt).

## Signal interface (top cell cuelc, spice/cuelc.spice)

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | macro supply: tank centre tap, detector, comparator, buffer, kit cells |
| vss | supply | 0 V | ground |
| en | in | digital, vdd | system enable of the tail current (active high), through a kit buf_2 |
| clk | in | digital, vdd | trim clock, 10 MHz; the kit inv_2 inside makes clkb for the comparator |
| b4..b0 | in | digital, vdd | tail code from cuelc_trim, MSB first, through kit buf_2 cells |
| k3..k0 | in | digital, vdd | band code from the PLL, k3 first, through kit buf_2 cells; band 0 (all off) is the highest frequency; also into cuelc_trim's band input |
| vtune | in | analog, 0.4 to 1.3 V | varactor control from the PLL's loop filter, referred to vss; it draws up to 13 uA through the varactor's 100 kohm bias ladder |
| iref | in | current | 40 uA at 25 C, PTAT (+0.335%/K), into the DAC's diode |
| idet | in | current | 10 uA into the detector's bias diode |
| ibuf | in | current | 20 uA into the buffer's bias diode |
| vbd | in | analog | detector follower gate bias, 1.45 V |
| vthr | in | analog | threshold follower gate, sets the trim target, 1.635 V |
| cmp | out | digital, vdd | comparator decision, 1 when the amplitude is above target, held by its SR latch |
| lop, lon | out | RF, 2.45 GHz | buffer outputs to the mixer's switch gates |
| tp, tn | inout | RF, 2.45 GHz | tank nodes (the coil connects here) |

cuelc_trim (rtl/cuelc_trim.sv): clk, rst_n (asynchronous, active low), start, cmp,
fuse_code[4:0], fuse_valid, band[3:0] (the PLL's band code k3..k0) in; code[4:0], busy,
done, fuse_data[4:0], fuse_wr out. A change of band after a search or a fuse load starts the
channel correction (doc/notes.md).

## Key parameters

Figures from the CI run at 8897e83 unless the run column says otherwise. Min and max are
over the three corners (tt_1v8_25, ss_1v7_m40, ff_1v9_105), at the band each bench picks
for 2.45 GHz at vtune 0.85 V. "extracted" marks runs with the core from its extraction;
the bank and varactor are schematics with the tank bus estimates.

| parameter | min | typ | max | unit | run |
|---|---|---|---|---|---|
| oscillation frequency, codes 0..31 | 2.4385 (ss) | 2.4592 to 2.4756 | 2.4773 (ff) | GHz | freq, all corners, extracted |
| frequency at the searched code | 2.4489 (tt) | 2.4489 | 2.4536 (ff) | GHz | function, all corners, extracted |
| differential peak after the search | 487.27 (ss) | 504.81 | 511.19 (ff) | mV | function, all corners, extracted |
| differential peak at the code picked on the model | 488.02 (ss) | 506.31 | 511.84 (ff) | mV | trim, all corners, extracted |
| same, six mismatch samples a corner | 475.92 (ss) | 492.85 to 512.41 | 524.94 (ff) | mV | trim, all corners, extracted |
| searched code | 10 (ss) | 12 | 13 (ff) | - | function, all corners, extracted |
| amplitude step per code near the searched code | - | about 17.5 | - | mV | model_check, tt_1v8_25, extracted |
| code-0 amplitude at the picked band | 277.1 (ff) | 304.4 | 316.9 (ss) | mV | freq, all corners, extracted |
| power at the searched code (reference currents included) | 5.269 (ss) | 6.755 | 8.580 (ff) | mW | function, all corners, extracted |
| start-up to 90%, code 0 | - | - | 18.12 (ss) | ns | startup, ss_1v7_m40, extracted |
| frequency pushing, code 11, core on the coil with the bank and varactor, 93 fF a side in place of the detector and buffer inputs; the whole macro's pushing was not run | - | 9.51 | - | MHz/V | pushing, tt_1v8_25, extracted |
| band picked for 2.45 GHz | 5 (ss) | 7 | 9 (ff) | - | function and tune, all corners |
| band 0 at vtune 0.4 V | 2.6306 (ss) | 2.6692 | 2.7006 (ff) | GHz | tune, all corners, extracted |
| band 15 at vtune 1.3 V | 2.1950 (ss) | 2.2492 | 2.3109 (ff) | GHz | tune, all corners, extracted |
| least overlap of adjacent bands | 39.37 (ss) | 51.34 | 51.34 (tt) | % of a band's span | tune, all corners, extracted |
| K_VCO at the picked band, vtune 0.4 to 1.3 V | 35.23 (ff) | 51.31 to 75.65 | 75.65 (tt) | MHz/V | tune, all corners, extracted |
| bank Q at code 15, with the bus estimates | 52.65 (ss) | 58.21 | 60.75 (ff) | - | tune, all corners |
| channel settings, with the correction on the model | 478.10 (ss) | 499.69 to 500.92 | 522.39 (ff) | mV | trim, all corners, extracted |
| channel settings, searched code alone | 461.24 (ss) | 482.84 to 518.98 | 522.39 (ff) | mV | trim, all corners, extracted |
| channel settings, correction in the loop after the hold | 483.7 (ss, 2.480 GHz) | 486.4 to 509.0 | 513.2 (ff, 2.402 GHz) | mV | hold_channel, `signoff sim` at each corner after the CI run, extracted |
| code held from 1.8 V, 25 C at the extremes | 474.77 (ss, 1.9 V, 105 C) | 499.93 to 511.76 | 519.34 (ff, 1.7 V, -40 C) | mV | hold, all corners, extracted |
| phase noise at 1 MHz (ISF estimate) | - | -114.60 | - | dBc/Hz | phase_noise, tt_1v8_25, band 7, code 11, extracted |
| figure of merit; Leeson estimate | - | -176.0; -121.5 | - | dBc/Hz | phase_noise, tt_1v8_25 |
| detector gain G | 0.3154 (ff) | 0.3325 | 0.3451 (ss) | - | detector, all corners, schematic |
| detector reading error, 300 to 700 mV | 4.92 (tt) | - | 21.12 (ss) | mV | detector, all corners, schematic |
| trip amplitude on the tank's peak, six samples | 490.23 (ss) | 504.04 to 510.49 | 524.22 (ff) | mV | trip, all corners, schematic |
| comparator offset, six samples | -1.873 | - | 0.608 | mV | comparator, all corners, schematic |
| comparator input noise (estimate from .noise, clocked circuit) | 0.128 (ss) | 0.155 | 0.191 (ff) | mV rms | cmp_noise, all corners, schematic |
| comparator decision time | - | - | 1.809 (ss) | ns | comparator, ss_1v7_m40, schematic |
| buffer swing at the mixer input | 576.57 (ff) | 669.27 | 757.29 (ss) | mV | buf, all corners, schematic |
| settling 50 ns after a code step | 2.18 (ff) | 2.19 | 6.67 (ss) | mV | settle, all corners, extracted |
| model's error at the picked code | 0.061 | - | 0.915 (ff) | mV | trim, all corners and samples |
| tail current law error | -1.773 (ss) | - | -0.25 | % | dac, core.toml, extracted |
| trim logic: worst setup and hold slack, routed, 5% derate | 0.099 (hold, fast) | - | 2.218 (setup, slow) | ns | flow |
| trim logic: self-checking bench and reset test | - | 0 of 2024; 0 of 55 | - | failures | logic |
| `make test` on a clean clone, 8 cores | - | 27.5 (181.5 CPU-minutes) | - | min | `.ci/run`, doc/ci-time.md |

## Trim-error budget

The specification allows +-50 mV at the tank. Detector-side terms are referred to the
tank through the detector gain G, 0.3325 at typical. The trip (the tank amplitude at which
the comparator flips) is set half a typical LSB above 500 mV, and the search ends at the
largest code whose amplitude is below the trip.

| term | +-mV at the tank | source |
|---|---|---|
| quantisation: half an LSB | 8.9 | model_check, tt, extracted: about 17.7 mV a code near the searched code with the bank's loss |
| trip drift over process, supply and temperature | 13.8 | trip, no mismatch, on the loaded tank's peak: 493.69 / 508.00 / 521.24 mV (ss / tt / ff); the five crossings were 506.25 to 524.25 mV on the drive at a 10 ps step, before the bench's correction |
| comparator and follower offsets, 3 sigma | 12.6 | trip, 30 mismatch samples at each corner (`make mc`, doc/mc.md) |
| comparator noise, 3 sigma | 1.4 | cmp_noise, tt: 0.155 mV rms at the input, an estimate from .noise (the comparator is clocked) |
| decision error in the loop | 8 | function, all corners and crossings: decisions that disagree with det - thr by up to 2.6 mV at det (doc/crossings.md) |
| model error at the picked code | 0.9 | trim, all corners and six samples each: 0.061 to 0.915 mV (own rows model_err_pick and model_err_pick_mc, limit 12.5) |
| channel, after the correction | 8.9 | trim: the correction ends like the search, at the largest code below the trip; the searched code alone moves -23.5 / -26.8 / -19.9 mV at 2.402 GHz and +12.7 / +15.9 / +10.6 mV at 2.480 GHz (tt / ss / ff) |
| drift after fusing (code searched at 1.8 V, 25 C, then held) | -7.0 / +9.3 | hold, all corners, extracted, with the band picked at each extreme: tt 504.8 -> 499.9 / 511.8 mV, ss 481.8 -> 474.8 / 488.2, ff 510.0 -> 512.6 / 519.3 (1.9 V, 105 C / 1.7 V, -40 C). Before the bank it was -24 to -31 / +29 to +35 mV (run at 4b246a5 and the mismatch samples of `make mc`); the hold under mismatch has not been run with the bank |

The linear sum is about 64 mV and the root-sum-square about 26 mV, against +-50 mV. The
rows that judge the trim (function, amp_hold, amp_trim and amp_trim_mc) are simulated,
not taken from this table. The trip's drift is now the largest term, and the trip's
window row (trip) holds the detector-side terms that it sees.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a file: cuelc_osc, cuelc_dac, cuelc_core, cuelc_coil, cuelc_bank (band bank), cuelc_var (varactor), cuelc_tune (tank bus estimates with the bank and varactor), cuelc_det, cuelc_cmp, cuelc_buf, top cell cuelc |
| layout/ | core.py draws cuelc_core with klayout.db; render.py makes doc/layout.png |
| rtl/ | cuelc_trim.sv (the search and the channel correction), cuelc_trim_wrap.v (one-vector wrapper for d_cosim) |
| model/ | cuelc_model.sv (the real-number model), trim_on_model.sv (the search of cuelc_trim on the model) |
| flow/ | the stock OpenROAD flow of cuelc_trim: run.sh, config.mk, cuelc_trim.sdc, corner_slack.tcl, report.py (reads the flow's reports) |
| benches/ | plain ngspice decks, one a bench (tune and hold_channel among them), and the command benches trim, model_check, phase_noise, logic and flow; benches/lib/ the bench-side sources, the whole-circuit netlist of the command benches (chip.spice) and the measurement scripts (band_pick, band_choose and band_offset pick each bench's band, and loop_probe corrects it in the loop benches) |
| signoff/ | cuelc.toml, core.toml, crossings.toml, cuelc.limits.toml (locked copy), pending (open items) |
| tools/ | merge_fingers.py, which merges the fingers of Magic's netlist into one device each; slip_test.sh, which runs a known-answer deck and then each of its deliberate test bugs; model_test.sh, the model's known-answer run; phase_noise.py, which turns the impulse runs into Gamma, each source's share and L(1 MHz); pn_test.sh and tune_err_test.sh, the known answers of the phase-noise tool and of model_check's tuning errors; datasheet.py, which writes doc/datasheet.md |
| mk/ | make fragments: logic, layout, extraction, bench and detector tests, mismatch run, model, trim, reset test, flow, datasheet |
| tests/ | test_merge_fingers.py, test_datasheet.py; model/ and logic/ the model's test bench, the logic bench and the reset test; cases/ the known-answer inputs and their deliberate test bugs; faults/ the planted faults |
| doc/ | design_review.rst (review table), notes.md (sizing and design failures), datasheet.md and datasheet/ (generated), crossings.md, mc.md, ci-time.md, layout.png |

## Open items

signoff/pending lists what is not met or not built, and CI prints it:

- Tuning coverage at the cold crossing with the capacitors low: band 15 reaches 2.4072
  GHz, 17 MHz short of 2.390 GHz (doc/crossings.md). The bank and varactor span a ratio
  of about 1.37 there against 1.40.
- Settling at slow-cold: 6.67 mV 50 ns after the search's 16 to 8 step, against 3 mV. The
  tail DAC's recovery after its MSB leg turns off now shows in full, because the bank's
  loss keeps code 16 out of the pair's voltage limit (doc/notes.md).
- The channel correction in the loop after the hold (bench hold_channel, `make
  hold-channel`) has been run to a result at the three corners (486.4 to 513.2 mV) but is
  out of CI, at about 830 CPU-s a corner; the trim bench's channel row, with the
  correction on the model and the reached code on transistors, stands in CI.
- CI time: `make test` took 27:31 on 8 cores on a clean clone, under the 30 minutes, but
  181.5 CPU-minutes of user time, over the 150 aimed at (doc/ci-time.md). No 2-core run
  was made.
- The trip in the loop is within 1 mV at det of the trip bench's at tt and ss, but 1.25 mV
  above it at ff (runs before the kick moved to 100 ps steps).
- The drift after fusing is not halved by design: the tail reference keeps its PTAT slope
  of +0.335%/K (40 uA at 25 C), a requirement on the system's bias block. With the band
  picked at each extreme the drift is -7.0 to +2.5 mV hot and +6.4 to +9.3 mV cold over
  the three corners, against -24 to -31 / +29 to +35 mV before the bank, but the hold
  under mismatch has not been run with the bank.

These findings stay open as well:

- model_err is 4.48% at code 0 (limit 5%), because the valid range now runs to code 22
  and the peaking term is fitted at codes 8 and 16, near the search's target.
- The bank and varactor are schematics beside the drawn core, with floorplan estimates of
  the tank bus; drawing them into the core is later work. The varactor's gate ladder makes
  vtune supply up to 13 uA and settle in about 40 ns.
- The phase noise is an estimate by the impulse sensitivity function at typical only; the
  tail's flicker noise through the DAC mirror is 77% of it, and filtering the mirror's gate
  is untried.
- signoff labels the rows of the models configurations "on the schematic" because the
  lumped coil, the bank, the varactor and the kit's standard cells have no layout,
  although the core in them is extracted.
- The detector draws 0.255 mA (0.46 mW at 1.8 V) and its MIM area is about 5000 um2; the
  DAC's 4 pF reservoir (about 2000 um2) is larger than the tank.
