# Benches: how they measure, and what went wrong

The benches are plain ngspice decks in benches/, one a file, run by `signoff sim` and
`signoff run`. They turn waveforms into figures through a few ngspice control scripts in
benches/lib/, which the test deck tests/cases/osc_measures.sp also runs on ideal signals with
known answers (`make bench-test`). All figures below are on the schematic.

## Measurement scripts

A file whose first line is `*ng_script` runs as a control script in the current circuit. A
deck finds the scripts after `set sourcepath = ( $sourcepath $ROOT/benches/lib )`, and
calls each by name with its arguments as words. Each script writes its results as vectors
of the current plot, and every result starts at an impossible value, because a failed
`meas` keeps the value it had before. A result of -1 means the input was missing or
garbled, and every bench turns that into an error line, so the run is void.

| script | arguments | results |
|---|---|---|
| osc_peak | vector, from, to | osc_amp = (max - min)/2 over the window; -1 when a measure fails or the window is not centred on zero |
| osc_settled | vector, first from, first to, last from, last to, least peak, tolerance | osc_amp_first, osc_amp_last (osc_peak of each window), osc_drift = abs(last - first)/last, osc_settled = 1 when the last peak reaches the least peak and the drift is within the tolerance, else 0 |
| osc_freq | vector, delay, periods N | osc_hz = N over the time from the first rising zero crossing after the delay to the one N periods later; -1 when either is missing |
| osc_t90 | vector, enable vector, enable level, final peak | osc_t90_enable (first rise of the enable through its level), osc_t90_s from there to the earlier of the first rise through +0.9 of the final peak and the first fall through -0.9 of it; -1 when one is missing |
| osc_worst | measured vector, reference vector | osc_worst = largest abs(measured - reference), osc_worst_index its entry; -1 when the lengths differ or an entry is negative |
| osc_pushing | f low, f high (Hz), supply low, supply high (V) | osc_mhz_per_v = abs(f high - f low)/(supply high - supply low)/1e6; -1 when a frequency is not positive or the supplies are not in order |
| trim_code | time, threshold, five nodes, MSB first | trim_code_value, the code read at that time, and trim_code_bits; -1 when a node is missing or lies within a quarter of the threshold of it |

Where each bench uses them:

| bench | scripts | windows |
|---|---|---|
| freq | osc_settled, osc_freq | 12-16 and 16-20 ns, 0.1 V, 2%; 10 periods from 15 ns |
| startup | osc_settled, osc_t90 | 110-115 and 115-120 ns, 0.1 V, 2%; enable at vdd/2 |
| pushing | osc_settled, osc_freq, osc_pushing | 10-20 and 20-30 ns, 0.1 V, 2%; 40 periods from 12 ns |
| buf | osc_settled, osc_peak | lop - lon 22-26 and 26-30 ns, 1 mV, 1%; tank 26-30 ns |
| settle | osc_settled, osc_peak, osc_worst | references 46-48 and 48-50 ns, 0.1 V, 0.5%; 2 ns centred 50 ns after each step |
| function | trim_code, osc_settled, osc_freq | 650-675 and 675-700 ns, 0.1 V, 2%; 100 periods from 650 ns |
| hold | trim_code, osc_settled | search as function; held runs 200-250 and 250-300 ns |
| comparator | osc_worst | the four decision times, and the two offsets in magnitude, against zero |

The tail current and node, supply currents and power stay as `meas avg` lines in their
benches, as does the kick demonstration in the startup bench (largest abs(vd) in 20-22 ns).

## Tests of the measurements

tests/cases/osc_measures.sp drives the scripts with independent sources (no circuit): a
437 mV differential sine at 2.45 GHz centred at 1.8 V, a second sine at 2.455 GHz, a growing
sine (5e7/s), a steady 50 mV sine, a flat line, two sines that start at 10 ns with opposite
sign after an enable edge at 2.05 ns, and five logic lines that carry code 22 and then 9.
Its 35 checks hold the known answers tightly (peak within 0.1%, frequency within 1e-4,
time to 90% within 1 ps, pushing 50 MHz/V within 0.1%), take each worst in both orders and
with a negative residual largest, and give each script a missing or garbled input whose
result must be -1 (or not settled). The script tests/cases/bench_check takes a check's
name, the result, the known answer and the tolerance, and prints a PASS or FAIL line.

Each planted slip is a patch in tests/cases/ (osc_*.patch, trim_code_*.patch) whose first
lines say it is a deliberate test bug. `make bench-test` applies each to a copy of
benches/lib under build/bench-test/, runs the deck there, and requires it to reach its end
and print FAIL. The slips: the peak doubled; the start values dropped (a missing signal
read as the last peak); the last crossing on the falling edge; half the periods counted;
the least peak dropped from the settled check; the later 90% crossing picked; the falling
crossing looked for at +90%; a signed residual; the last residual kept as the worst; the
supply step reversed; the pushing halved; the code's bit order reversed; an unclear level
read as a bit. The target closes with `bench-test: N passed, N failed` and fails on any
miss.

## Notes on the benches

- **freq.** One run per code (alterparam and reset), 20 ns each. Each starts from an .ic
  near its expected peak a_ic = 340 mV + 21 mV/LSB (typical, as this bench measured), which
  holds tp - tn at a_ic/Q = a_ic/12 through the operating point; the coil's 2.56 ohm then
  carries a_ic/30.8 ohm, the peak inductor current of a swing of peak a_ic, at release.
  The seeded kick stays on.
- **Next-stage load.** Every core bench puts 93 fF on each tank side: the detector's
  AC-coupling MIM (392 fF) in series with its follower gate and bias resistor, about
  43 fF as the detector bench measures it (det_load, 41 to 44 fF over the corners and
  crossings), and the buffer's AC-coupling capacitor in series with its common-source
  input (W = 20 um, Miller gain about 2), about 50 fF. The detector's parallel loss, about
  44 kohm a side, is left out: it is 0.4% of the tank's 180 ohm a side.
- **startup.** en rises at 2 ns at the bench source and reaches the core through 50 ohm and
  a kit buffer, as at the top level. Vct carries the centre-tap current, which is the tail
  current, so the tail-on time (review R8) is read from it. A last run with the kick's
  deviation at zero shows that only round-off then seeds the symmetric circuit.
- **pushing.** The whole supply moves by -50 mV and +50 mV (alterparam of dv, so the .ic
  follows the supply), at code 6, the code the search picks at tt_1v8_25 (function).
- **buf.** tp and tn are 250 mV sines in antiphase centred at vdd, through 180 ohm a side
  (the tank's parallel loss is about 360 ohm differential). The gate bias settles with
  20 kohm x 0.18 pF = 3.6 ns, so the swing is read over the last 4 ns of 30 ns. ibuf_ma is
  the buffer's vdd pin plus its reference.
- **comparator.** cuelc_cmp is clocked as in the top, by the 10 MHz system clock through
  50 ohm and the kit inverter (clkb), so it evaluates at 50 and 150 ns. Each input comes
  from a bench source through 1 kohm onto 1.35 pF, the detector's hold capacitor, and cmp
  carries 5 fF for the logic's input. The common mode is 0.7 V and then 1.2 V, the ends of
  the range that det and thr must stay in at every corner (review R10). At each level inp is
  fixed and inn is bisected over +-10 mV in 12 steps (5 uV), one evaluation a step, and
  the offset is inp - inn at the trip. offset_mv is the larger in magnitude of the two
  levels. The decision time is taken with 0.5 mV of overdrive beyond the offset, upwards for
  the first evaluation (cmp 0 to 1) and downwards for the second (cmp 1 to 0), from clkb to
  cmp at vdd/2. tdec_ns is the worst of the four.
- **settle.** The search changes the code on clk rise and the comparator evaluates 50 ns
  later, so the tank peak must be within a small part of an LSB of its final value then.
  Runs 1 to 6 hold each code of the sequence alone for 50 ns from .ic (6 is run once and
  used twice). The release from .ic moves the tail's DC, which the mirror gate follows with
  about 25 ns: a 20 ns reference read 0.9 mV high at code 7, typical, against a 200 ns run;
  at 50 ns it is within 0.2 mV. Run 7 enables at code 0 at 2 ns and steps through 16, 8,
  4, 6, 7, 6, one each 100 ns from 100 ns, with 100 ps edges. settle_mv is the worst
  abs(peak 50 ns after a step - reference).
- **function.** The whole circuit (spice/cuelc.spice) with cuelc_trim through d_cosim
  (benches/lib/loop.spice, `make logic-lib`). The search runs from 100 ns and ends at
  600 ns. Each trial code and decision is read 1 ns before the rise that samples it.
  Currents are averaged over 601 to 701 ns (one evaluation and one precharge); peak and
  frequency over 650 to 700 ns. power_mw is the vdd source's current, which holds the
  three reference currents, times vdd. Each block's current comes from the top's supply
  straps (1 ohm to the tank, 2 ohm to the others); their sum and the references (40 + 10 +
  20 uA at 25 C) should add up to the total.
- **hold.** A part is trimmed once at 1.8 V and 25 C and its code fused. The deck searches
  at 1.8 V and 25 C in the corner's process, then sets fuse_valid and fuse_code so the logic
  loads the code at the first clk rise, and runs 300 ns at 1.7 V, -40 C and at 1.9 V,
  105 C. The clock and bridge levels stay at the corner's {vdd}; only the macro's supply
  source and the temperature change.
- **loop.spice.** rst_n rises at 30 ns; start is high from 50 to 250 ns and is seen at the
  100 ns rise, which sets the first trial 10000; each later rise samples cmp and sets the
  next trial; the sixth rise (600 ns) ends the search with the result on b4..b0 and
  fuse_data and fuse_wr high for one cycle. XSPICE bridges sit only between the logic and
  the kit cells at the top's pins, with their delays and edges set.

## Figures at typical

Each bench was run once on the schematic at tt_1v8_25 by `signoff sim signoff/cuelc.toml
BENCH --corner tt_1v8_25` after the move to the control scripts. Every figure equals the
one that the earlier decks gave (the README's results), except pushing, whose code moved.

| bench | figure | through the scripts | earlier deck |
|---|---|---|---|
| freq | f_ghz, codes 0 to 31 | 2.4483 to 2.4592 GHz | (only ss and ff listed) |
| freq | amp_mid_mv | 716.10 | 716.1 |
| startup | t90_ns | 15.43 | 15.43 |
| pushing | mhz_per_v, code 12 | 4.5699 | 4.5699 |
| pushing | mhz_per_v, code 6 | 4.7986 | (not run) |
| buf | swing_mv | 669.27 | 669.27 |
| comparator | tdec_ns | 1.0050 | 1.00 |
| comparator | offset_mv | -0.0024 | (not listed) |
| settle | settle_mv | 1.6188 | 1.619 |
| function | amp_mv (code 6) | 497.03 | 497.03 (code 6) |
| function | f_ghz | 2.4628 | 2.4628 |
| function | power_mw | 5.4663 | 5.466 |
| hold | amp_search_mv (code 6) | 497.03 | 497.0 |
| hold | amp_hot_mv, amp_cold_mv | 478.57, 519.84 | 478.6, 519.8 |

The pushing bench ran at code 12, which the plan expected to be the typical trimmed code.
As built the search picks code 6 at typical, so the bench now runs at code 6 and gives
4.7986 MHz/V. The function bench was run once more after its frequency check was added,
with the same figures.

## Bench library

- **cuelc_iref.** The tail reference is PTAT (40 uA at 25 C, +0.335%/K at 25 C), as the
  system's bias block supplies it. The tank's loss is the coil's metal (+0.35%/K) and the
  clipped-current amplitude goes as I_ss R_p with R_p about 1/R_s, so a PTAT tail holds a
  fused code's amplitude over temperature to first order. With a constant 40 uA the held
  code drifted from 507 mV (25 C) to 678 mV at -40 C and 366 mV at 105 C (hold,
  tt_1v8_25).
- **cuelc_kick.** A symmetric oscillator enabled in common mode has no differential seed,
  and ngspice's devices are silent in transient, so without this source it does not start
  (or starts from round-off). It stands in for the tank's own noise: .noise of the
  oscillator at typical, code 0, en = 1 (coil, MIM, pair, 75 fF a side), output v(tp,tn),
  input a current across tp-tn, gives 12.4 pA/rtHz at 2.45 GHz (6.6 pA/rtHz with the pair
  off, sqrt(4kT/370 ohm), the coil's loss alone). A held Gaussian sequence of step TS and
  deviation sigma has a one-sided density of 2 sigma^2 TS below 1/TS, so sigma =
  12.4p/sqrt(2 x 10p) = 2.78 uA with TS = 10 ps. trrandom draws from the seeded generator;
  trnoise cannot be seeded.
- **clk10m.** The system clock starts high, so the comparator, clocked by its inverse, is
  in reset at the operating point.
- **cuelc_mixer_in.** Per side, two nfet_01v8 of 10/0.15 um with gate on the LO line, drain
  and source held at mid-rail through 500 ohm (the order of the RF and IF port impedance),
  plus 20 fF of wire: about 65 fF a side at the LO's bias.

## Design failures

- **A script's arguments are gone after it calls another script.** Symptom: in a trial
  deck, a script that printed $argv[1], called a second script and printed $argv[1] again
  got "no such variable" the second time. Cause: ngspice keeps one argv, and the inner
  call's return clears it. Fix: osc_settled copies its arguments into its own variables
  before it calls osc_peak. One attempt.
- **vector(N) is 0 to N-1, not N zeros.** Symptom: in a trial deck, a vector(5) with two
  entries written, compared with 0.5, gave 0 1 1 1 1, which looked like a broken
  comparison with a scalar. Cause: vector(N) holds 0 to N-1. Fix: every entry of a
  vector(N) is written before it is read (trim_code, settle, pushing), and zeros are made
  as vector(N)*0. One attempt.
