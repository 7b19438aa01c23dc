# Model notes

## The model

model/cuelc_model.sv stands in for the oscillator, the peak detector and the comparator in
chip simulation and in the trim search. It is real-number SystemVerilog for Icarus
(`iverilog -g2012`) and passes `verilator --lint-only -Wall` with one waiver, for dac_vt,
which only benches read.

The amplitude follows the clipped-sinusoid law of Hen-ngam and Mahatanakul, "A Simple and
Accurate Formula for Oscillating Amplitude of CMOS LC Differential Oscillator", sections 3.2
and 4. At each code the model takes V_s = sqrt(2 I_ss / k) and d = pi V_s / (I_ss R_L),
solves a^3/3 - 2a + d/kappa = 0 for the root between 0 and sqrt(2) in the closed form
a = 2 sqrt(2) cos(theta/3 + pi/3) with theta = atan2(sqrt(512 - (12d)^2), 12d), and gives
V_p = V_s / a. The frequency is 1 / (2 pi sqrt(L C)) at every code.

kappa scales the fundamental of the pair's current, I_fund = kappa (2 - a^2/3) I_ss / pi. It
carries the current peaks that the pair's and the tail's capacitance allow, which put the
transistors 8 to 10% above (2/pi) I_ss R_L. At a fit code the transistor amplitude fixes
a = V_s / V_p, and kappa = d / (2a - a^3/3) makes that a the root, so the model meets the fit
amplitude exactly. kappa is linear in code between the two fit codes and holds the nearer end
value outside them, because a line drawn through two short transients would otherwise be
extrapolated over up to 31 codes. With one fit code (or the same code given twice with the
same amplitude) kappa is constant.

The pair's k and V_T come from the square law sqrt(I_D) = sqrt(k/2) (V_GS - V_T) through
codes 0 and 31 of the .op table, with I_D = iss/2 and V_GS = vtank - vtail. The DAC's k and
V_T come the same way from its diode at two currents, and its V_dsat is sqrt(2 I / k) at
dac_i_nom. The detector is a straight line det - rep = G V_p + offset through the two driven
points. On each rise of clkb the comparator sets cmp = (det - thr > cmp_offset) with
det - thr = (det - rep) - thr_rep, and holds it until the next rise. cmp starts at 0.

The amplitude and the reading follow a code change at once. The model has no time constant
of the tank or of the detector's hold, whose settling the settle bench covers on transistors.

### Validity flags

| flag | fires when |
|---|---|
| tail_low | vtail at the code is below the DAC's V_dsat + 50 mV |
| pair_triode | V_p is above the pair's V_T - 50 mV |
| a_high | a > 0.8, or d/kappa > 4 sqrt(2)/3 = 1.886 so that the cubic has no root (V_p is then given as 0) |
| valid | none of the above |

pair_triode compares the differential peak with V_T directly. The on device's drain falls by
V_p/2 while its gate rises by V_p/2 from the same tank potential, so V_DS = V_GS - V_T at
V_p = V_T whatever the tail potential. No flag reads a device parameter, only the node
voltages and currents of the parameter file (review E3). While code or en is unknown the
flags are unknown and amp_v is 0.

### Ports

| port | dir | meaning |
|---|---|---|
| en | in | 0 gives amp_v = 0 |
| code[4:0] | in | tail code |
| clkb | in | comparator clock, decides on its rise |
| amp_v | out, real | differential peak at the present code (V) |
| freq_hz | out, real | oscillation frequency (Hz) |
| det_v | out, real | det - rep (V) |
| cmp | out | 1 when the amplitude is above target |
| tail_low, pair_triode, a_high, valid | out | flags of the present code |

### Parameter file

The file is named by `+cuelc_params=PATH` and read at time zero, one `name value` pair a line
in SI units, with `#` starting a comment. The keys are iss_N, vtail_N and vtank_N for N = 0 to
31, vdd, dac_vgs_lo, dac_i_lo, dac_vgs_hi, dac_i_hi, dac_i_nom, r_l, l_tank, c_tank,
fit_code_1, fit_amp_1, fit_code_2, fit_amp_2, det_amp_1, det_read_1, det_amp_2, det_read_2,
thr_rep and cmp_offset. vdd is read and kept but enters no equation. The model stops with
`$fatal` and a message naming the file, line and key on a missing plusarg or file, a missing,
repeated or unknown key, a line that is not one name and one number, a fit code that is not
an integer 0 to 31, two fit amplitudes that differ at one code, a fit amplitude below
V_s / sqrt(2), equal detector amplitudes, and a square law whose current falls as V_GS rises.

### Calls for benches

| call | gives |
|---|---|
| amplitude_at(c), ratio_at(c), swing_at(c), kappa_at(c) | V_p, a, V_s and kappa at code c |
| frequency() | Hz |
| tail_low_at(c), pair_triode_at(c), a_high_at(c), valid_at(c) | the flags at code c |
| reading(v) | det - rep at amplitude v |
| target_amplitude() | the amplitude at which cmp flips |
| cubic_root(d), has_root(d) | the law's root at d, and whether there is one |
| parameter_value(name) | a key's value |
| set_parameter(name, value) | overrides one key and derives everything again |
| pair_k, pair_vt, dac_k, dac_vt, dac_vdsat, det_gain, det_offset, loaded | derived values, and 1 once the file is read |

Each set_parameter call derives everything again and checks it, so a sequence of overrides
must stay consistent at every step (moving a fit point onto the other one's code with a
different amplitude stops the run).

## Known-answer tests

`make model-test` lints the model and runs tools/model_test.sh, which builds
tests/model/cuelc_model_tb.sv and runs it on hand cases in tests/cases/model/. law.params
puts codes 0 and 31 on a square law with k = 0.08 A/V^2 and V_T = 0.75 V, the DAC diode on
k = 8e-4 A/V^2, V_T = 0.5 V and V_dsat = 0.3 V, and the detector on G = 0.35 and an offset of
20 mV, with unequal fit and detector points. The interior amplitudes in the test were worked
from the same numbers with a bisection root of the cubic, not with the closed form. The
swapped file is law.params with every point 1 and point 2 exchanged, made by the script,
and must give the same answers. small_d.params has k = 800 A/V^2, so d is near 0.01 and
V_p must equal (2/pi) I_ss R_L within 1e-5.

The bad parameter files are law.params with one line changed by the script, and each must
end the run with a non-zero exit and the expected `$fatal` message. Each deliberate test bug
is applied to a copy of model/ and the law case must run to its end and print FAIL.

Figures from `make model-test` (Icarus 13.0, the model alone, no corner):

| case | result |
|---|---|
| law | 68 checks pass |
| swapped | 68 checks pass |
| small_d | 7 checks pass |
| absent file, missing r_l, `r_l 370 ohm`, `l_tank` with no value, vdd twice, iss_32, fit amplitudes 0.44 and 0.81 V both at code 0, no plusarg | each stops with its message, exit 1 |
| model_swing_no_two (V_s = sqrt(I_ss / k)) | caught, 21 checks fail, first V_s at code 5 0.1591 against 0.225 V |
| model_cubic_sign (kappa fit with + a^3/3) | caught, 26 checks fail, first the amplitude at fit code 0 0.4041 against 0.44 V |
| model_det_swapped (offset from det_read_1 and det_amp_2) | caught, 8 checks fail, first the offset -0.12 against 0.02 V |

The closing line was `model-test: 14 passed, 0 failed`. The V_s slip drops the factor of 2
under the root, a factor of sqrt(2) in V_s. It does not move the fit codes (kappa absorbs
it), so V_s, a and the codes between the fit codes catch it.

## Search on the model

model/trim_on_model.sv runs rtl/cuelc_trim.sv against the model with clk at 10 MHz and clkb
its inverse, two cycles of reset and one start pulse, and stops with `$fatal` when done has
not come 20 cycles after start. It prints each trial code and decision, model_code,
model_amp_mv, the amplitude, frequency and validity of every code, and valid_codes.
`make trim-model` builds build/model/trim_on_model.vvp, which runs as
`vvp build/model/trim_on_model.vvp +cuelc_params=FILE`. With done never set, in a copy of
rtl/cuelc_trim.sv, the top stopped with "no done within 20 cycles of start" and exit 1.

On the logic bench's typed file tests/cases/logic/trim.params (not a simulated corner; the
typical design's 1.5 mA + 80 uA tail, R_L 373 ohm, 380.8 mV at code 0 and about 21 mV a
code, the trip at 508.5 mV) the search tried 16, 8, 4, 6 and 7 with decisions 1, 1, 0, 0, 1
and picked code 6 at 506.033 mV, with 23 valid codes (pair_triode from code 23 on).

## Logic bench

tests/logic/cuelc_trim_tb.sv runs cuelc_trim around the model on tests/cases/logic/trim.params
and moves the target by overriding thr_rep. It checks the reset values of every output
(unknown bits fail), the five trial codes MSB first, each decision against the model's
amplitude at that trial code and the target, done, busy, the picked code, fuse_data and a
single one-cycle fuse_wr pulse, and the picked code against the highest code whose
amplitude is not above target. The targets are the file's own, one midway between every
pair of neighbouring codes (so every code from 0 to 30 is picked), one 50 mV above code 31
and one 50 mV below code 0. Starts given on trials 2 to 5 must leave the search unchanged,
a start held high for 12 cycles must give one search, and a reset after trials 1 to 4 must
bring every output to its reset value at once, write no fuse, and be followed by a correct
fresh search. fuse_valid with fuse_code 10110, given together with a start, must load the
code with done set, and over the next 8 cycles (fuse_valid released after 4) start no
search and write no fuse. The bench prints one line
for each failed check, then `checks = N` and `failures = N`, and `make logic-bench` fails
when the count is not 0 or the bench does not finish.

| run | checks | failures |
|---|---|---|
| `make logic-bench` | 1221 | 0 |
| same, with tests/faults/logic_cmp_sense.patch applied (`patch -p1`) to a copy of the tree | 1221 | 471 |

The planted fault inverts the comparator's sense in rtl/cuelc_trim.sv. The first failures
it gave were the second trial of the file's target (code 24 against 8) and the picked codes.
Other slips, applied to copies of rtl/cuelc_trim.sv and not committed, were each caught:
the trial bit shifted up instead of down (457 failures), start accepted while busy (37), a
fuse write on bypass (1), fuse_data left out of reset (5), start taken by level instead of
edge (1, by the held start), fuse_valid losing to start (3) and busy never released (604).

## Not built here

- The parameter file from block simulations at a corner, the trim command bench
  (benches/trim) and the model_check bench are not part of this work. The files in
  tests/cases/ are typed and stand for no corner.
- The logic bench does not print reset_unknowns (the Icarus reset test row), though its
  reset checks fail on any unknown output.
