# Peak detector threshold path: matching, trip and reading error

The trim compares det with thr in the StrongARM comparator, so the tank amplitude at which a
decision flips (the trip) moves with the threshold mismatch of the two det followers, of the
thr follower and of the comparator's input pair, each divided by the detector gain G. As first
built the followers had 1.2 to 2.4 um2 of gate each, and the trip spread 3 sigma 42 mV at the
tank against the 15 mV budgeted for all offsets. The threshold path is now sized for matching:
the trip's 3 sigma is 11.8 mV at typical (30 samples), every sample lands in its window at the
three corners, and the reading error meets 25 mV at the three corners and at every crossing
run, the failed slow-hot one included.

All figures are schematic (cuelc_det and cuelc_cmp have no layout) and come from `signoff sim`
with ngspice 45 and sky130A. The design attempts ran through a scratch configuration in
build/dev/ (not committed) with the same benches, corners and comparator and the cell variant
named; the final figures come from signoff/cuelc.toml and signoff/crossings.toml.

## Mismatch in the kit

The kit's models draw only a threshold shift per device, 3.356 mV um / sqrt(W L), scaled by
(0.008 * 8 / L + 0.992) (0.035 * 7 / W + 0.965) (0.001 * 56 / (W L) + 0.999), W and L in um.
The first factor is 1.20 at L = 0.3 um, 1.12 at 0.5 um and 1.42 at 0.15 um, so a longer
channel gives more matching for the same gate area. There is no current-factor term: a
follower's V_GS moves by its threshold shift at any density, and a mirror's current by gm/I
times it.

## Sizes

| device | size | reason |
|---|---|---|
| Xccp, Xccn (coupling) | MIM 14 x 14 um, 392 fF | eight times the follower's gate-side load (about 47 fF): the gate sees 0.89 of the tank swing, and G is 0.343 against 0.315 with 200 fF |
| Xccr, Xcct | MIM 14 x 14 um to vdd | rep and thr see vdd as det sees the tank's AC ground |
| Xrb* (gate bias) | res_high_po 0.35 x 36 um, about 34 kohm | 15 ns with 440 fF, about the det hold's own time constant; 54 um (22 ns) left a one-LSB step 8.6 to 11% short at the next decision at 105 C |
| Xmdp, Xmdn (det followers) | 24 / 0.5 um, nf = 6 | 12 um2, sigma_VT 1.06 mV each, about 0.75 mV for the pair at det |
| Xmr, Xmt (rep, thr) | 160 / 0.5 um, nf = 40 | 80 um2, sigma_VT 0.40 mV; at 60 uA the width sets the density at which det - rep at 500 mV holds from -40 to 105 C |
| Xchd, Xchr, Xcht (hold) | MIM 37 x 37 um, 2.74 pF | halves the comparator's kick, which det and thr shed at different rates (below) |
| Xmb (diode) | 4 / 8 um | 10 uA from idet; L = 8 um for matching and output resistance |
| Xmsd (det sink) | 3 / 8 um | 7.5 uA: det follows a one-LSB step to 6.5% at typical by the next decision |
| Xmsr, Xmst (rep, thr sinks) | 24 / 8 um, nf = 6 | 60 uA each, the det sink's density ratio kept |
| Cw_gp, Cw_gn / Cw_gr, Cw_gt / Cw_rep, Cw_thr | 4 / 8 / 15 fF | wiring estimates scaled with the wider followers and larger MIMs |

All followers have L = 0.5 um, so the threshold of det, rep and thr tracks over process and
temperature. The comparator is unchanged (pair 112 / 0.35 um, 39 um2 a side): its offset sigma
is 0.8 to 1.0 mV, and a larger or longer pair would add C_gs (kickback) and slow the decision at
slow-cold, where tdec is 1.81 ns against 2 ns.

The bench reference vthr is 1.639 V (benches/lib/detref.spice), which puts the typical trip at
509.75 mV, midway between the slow-cold and fast-hot trips. The detector draws 127 uA from vdd
(7.5 + 60 + 60 uA) and 10 uA through idet, 0.25 mW at 1.8 V against 0.045 mW before; the
function bench's power at typical rises from 5.466 to 5.670 mW (limit 16, below). The MIM area is about
4 x 196 um2 of coupling and 3 x 1369 um2 of hold.

### Trip budget at typical (estimate)

| term | sigma at det | sigma at the tank (G = 0.343) |
|---|---|---|
| det followers (two 12 um2, averaged) | 0.75 mV | 2.2 mV |
| thr follower (80 um2) | 0.40 mV | 1.2 mV |
| comparator (measured at 0.7 and 1.2 V) | 0.78 mV | 2.3 mV |
| sinks (det 24 um2, thr 192 um2, one diode) | about 0.3 mV | 0.9 mV |
| comparator noise (estimate below) | 0.16 mV rms | 0.45 mV |
| sum | 1.2 mV | 3.5 mV, 3 sigma 10.5 mV |

The 30-sample run gives sigma 3.94 mV at the tank, 3 sigma 11.8 mV.

## Load on the tank

Each tank node sees the 392 fF coupling MIM in series with the gate side: the det follower's
gate and 4 fF of wire, about 47 fF averaged over a cycle (from the change of G with the
coupling), beside the 34 kohm bias resistor to vbd. That is about 42 fF and 44 kohm to AC
ground. The
detector bench measures it at 500 mV from the fundamental of the current through a 0 V source
in series with each coupling MIM (benches/lib/det_load).

| cell | corner | load_ff | load_kohm |
|---|---|---|---|
| as first built (7 x 7 um MIM, 8 / 0.3 um followers) | tt_1v8_25 | 12.2 | 70.0 |
| as now | tt_1v8_25 | 42.5 | 44.0 |
| as now | ss_1v7_m40 / ff_1v9_105 | 42.3 / 42.9 | 45.6 / 42.4 |
| as now, crossings | five runs | 41.3 to 44.1 | 36.5 to 52.9 |

The core benches (freq, startup, pushing, settle) load each tank side with 75 fF, of which
their comment gives the detector about 25 fF. The detector now takes about 43 fF, so the figure
becomes about 93 fF a side (43 fF and the buffer's 50 fF), 18 fF more than those benches carry.
On the tank's 4.2 pF a side that is 0.4% of C, about -5 MHz at 2.45 GHz. The parallel loss,
about 44 kohm a side (mostly the gate resistors seen through the coupling), takes 0.4% off the
tank's 180 ohm a side. The smaller det followers of attempt F cut the load to 30 fF but left
less margin on the trip's 3 sigma (see Attempts).

## Trip under mismatch

benches/trip.sp drives the detector from the tank's impedance and runs a successive
approximation on the drive (508.5 mV, steps 64 mV down to 0.5 mV, one per clock period, the
decision read 50 ns after each step as in the trim); benches/lib/det_trip takes the middle of
the closest drives judged either side. The row trip holds every sample to 481.5 to 535.5 mV:
the target 508.5 mV within the +-50 mV budget less the quantisation (10.5 mV) and the model
error at the picked code (12.5 mV), which the trip does not see.

`signoff sim signoff/cuelc.toml trip --corner tt_1v8_25,ss_1v7_m40,ff_1v9_105` (the row's six
samples; trip_mv, mV):

| sample | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| 1 | 506.75 | 495.25 | 515.75 |
| 2 | 506.25 | 494.75 | 515.75 |
| 3 | 509.25 | 497.75 | 519.25 |
| 4 | 511.25 | 499.75 | 520.75 |
| 5 | 512.25 | 500.75 | 521.75 |
| 6 | 511.25 | 500.75 | 521.25 |
| mean | 509.50 | 498.17 | 519.08 |
| sigma | 2.52 | 2.69 | 2.71 |
| 3 sigma | 7.6 | 8.1 | 8.1 |
| without mismatch | 509.75 | 498.25 | 519.25 |

Six samples give sigma only to about +-30%; the 30-sample run at typical gives the better
estimate, and G is 3% higher at ss_1v7_m40 and 4.5% lower at ff_1v9_105 than at typical, so 3
sigma there is about 11.5 and 12.4 mV by that run. The lowest sample lies 13.25 mV above the
window and the highest 13.75 mV below it.

`signoff sim signoff/cuelc.toml trip --corner tt_1v8_25 --samples 30` (trip_mv, mV):

| sample | trip | sample | trip | sample | trip |
|---|---|---|---|---|---|
| 1 | 506.75 | 11 | 508.75 | 21 | 511.75 |
| 2 | 506.25 | 12 | 512.75 | 22 | 506.75 |
| 3 | 509.25 | 13 | 503.75 | 23 | 509.75 |
| 4 | 511.25 | 14 | 504.75 | 24 | 512.25 |
| 5 | 512.25 | 15 | 512.25 | 25 | 511.75 |
| 6 | 511.25 | 16 | 502.25 | 26 | 515.25 |
| 7 | 506.25 | 17 | 498.75 | 27 | 513.25 |
| 8 | 510.75 | 18 | 511.75 | 28 | 511.25 |
| 9 | 508.75 | 19 | 512.25 | 29 | 507.75 |
| 10 | 517.75 | 20 | 507.75 | 30 | 510.75 |

Mean 509.53 mV, sigma 3.94 mV, 3 sigma 11.8 mV, range 498.75 to 517.75 mV.

### Comparator offset

`signoff sim signoff/cuelc.toml comparator --corner tt_1v8_25,ss_1v7_m40,ff_1v9_105` (the
cmp_offset row's six samples; offset_mv is the larger of the offsets at 0.7 and 1.2 V):

| corner | offset_mv range | sigma | tdec_ns (nominal) |
|---|---|---|---|
| tt_1v8_25 | -1.68 to 0.57 | 0.97 | 1.005 |
| ss_1v7_m40 | -1.70 to 0.59 | 0.98 | 1.809 |
| ff_1v9_105 | -1.87 to 0.61 | 1.04 | 0.685 |

With 16 samples at typical (`... comparator --corner tt_1v8_25 --samples 16`) the offsets are
-1.68 to 1.11 mV, sigma 0.77 mV at 0.7 V and 0.79 mV at 1.2 V. The row cmp_offset holds every
sample within +-2.5 mV, three times the 0.8 mV budgeted, about 7 mV at the tank, which leaves
the followers their share of the 15 mV.

## Reading error and crossings

The detector bench now reads with the typical corner's own constants
(`signoff sim signoff/cuelc.toml detector --corner tt_1v8_25`: gain 0.342531, off_mv -12.5598)
and prints const_drift_mv, the worst error those typed constants cause against the bench's own
line (row det_const, max 2 mV, typical only). With the earlier constants it printed 3.14 mV for a
cell whose gain had moved from 0.345992 to 0.348195, and with the final constants 0.00057 mV.

| corner | config | gain | off_mv | err 300 / 400 / 500 / 600 / 700 mV | err_mv | det_lo_v, thr_lo_v | track up / down % |
|---|---|---|---|---|---|---|---|
| tt_1v8_25 | cuelc | 0.3425 | -12.56 | 4.4 / -2.7 / -3.9 / -1.4 / 3.7 | 4.36 | 0.805, 0.875 | -6.5 / -7.3 |
| ss_1v7_m40 | cuelc | 0.3534 | -15.23 | 5.5 / 2.5 / 4.6 / 10.0 / 17.6 | 17.58 | 0.749, 0.819 | -5.3 / -6.0 |
| ff_1v9_105 | cuelc | 0.3271 | -7.36 | 6.8 / -6.1 / -12.1 / -13.7 / -12.0 | 13.67 | 0.867, 0.936 | -9.7 / -10.7 |
| ss_1v7_105 | crossings | 0.3364 | -8.31 | 12.1 / 2.1 / -1.1 / 0.0 / 4.2 | 12.11 | 0.837, 0.904 | -12.0 / -13.4 |
| ff_1v9_105_rc_high | crossings | 0.3370 | -8.45 | 12.2 / 2.4 / -0.6 / 0.6 / 5.0 | 12.20 | 0.869, 0.936 | -12.5 / -13.8 |
| ff_1v9_m40 | crossings | 0.3441 | -15.08 | -2.1 / -8.0 / -8.6 / -5.9 / -0.9 | 8.56 | 0.777, 0.850 | -3.1 / -3.5 |
| ss_1v7_m40_rc_low | crossings | 0.3435 | -14.80 | -1.8 / -7.9 / -8.7 / -6.2 / -1.3 | 8.67 | 0.746, 0.819 | -2.8 / -3.3 |
| ff_1v7_105 | crossings | 0.3270 | -7.22 | 7.2 / -5.8 / -11.8 / -13.4 / -11.7 | 13.35 | 0.866, 0.934 | -9.9 / -10.9 |

Commands: `signoff sim signoff/cuelc.toml detector --corner C` and `signoff sim
signoff/crossings.toml detector --corner C`. ss 1.7 V -40 C with res and cap high is the
locked ss_1v7_m40. The crossing that failed as first built (26.9 mV at ss_1v7_105) is 12.1 mV;
ff_1v9_105_rc_high was 23.0 and is 12.2, ff_1v9_m40 was 20.5 and is 8.6. det and thr stay
within 0.746 to 1.004 V, inside the comparator's 0.7 to 1.2 V. The kick on det - thr over the
first ns of evaluation is at most 4.7 mV, the det ripple at most 1.7 mV.

The trip without mismatch at the crossings (`signoff sim signoff/crossings.toml trip --corner
C`) is 504.75 mV at ss_1v7_105, 507.25 at ff_1v9_105_rc_high, 515.25 at ff_1v9_m40, 512.25 at
ss_1v7_m40_rc_low and 519.75 at ff_1v7_105, all between the slow-cold and fast-hot trips.

signoff/crossings.toml is a copy of the crossings configuration with the trip bench added; its
row det_err_crossings (slow, 1.7 V, 105 C, res and cap high) stays. `signoff validate` passes on
it and on signoff/cuelc.toml.

The planted fault tests/faults/det_replica.patch (rep pasted from a det follower line, 24 um)
gives err_mv 249.0 / 233.4 / 288.6 mV at tt_1v8_25 / ss_1v7_m40 / ff_1v9_105 (the scratch
configuration with the patched cell), so det_err catches it at every corner.

## Comparator noise (estimate)

benches/cmp_noise.sp times the integration in a transient (clk at vdd/2 until the outputs'
common mode has fallen 0.45 V, where the latch PMOS turn on), then holds the pair drains through
1 H at their mean level over that time with the clock high and runs .noise (sparse solver;
KLU gives wrong .noise results) from the differential input to v(xp, xn). The white
input-referred density at 100 MHz over a noise bandwidth of 1/(2 t_int) gives the figure. The
comparator is clocked, so this is an estimate, not a measurement.

| corner | t_int | density | cmp_noise_mv (rms at the input) |
|---|---|---|---|
| tt_1v8_25 | 163 ps | 2.80 nV/sqrt(Hz) | 0.155 |
| ss_1v7_m40 | 189 ps | 2.49 nV/sqrt(Hz) | 0.128 |
| ff_1v9_105 | 139 ps | 3.18 nV/sqrt(Hz) | 0.191 |

Budget line: comparator input-referred noise, estimate, 0.16 mV rms at the input at typical
(0.19 mV at ff_1v9_105), 0.45 mV rms at the tank (G = 0.343), 1.4 mV at 3 sigma, inside the 15
mV for offsets when added in quadrature (11.8 mV measured becomes 11.9 mV). The row cmp_noise is
a stretch row (max 0.3 mV) that prints it.

## Design failures

- **Trip spread 3 sigma 16 mV with the cell as found** (24 / 0.3 um det followers, 96 / 0.3 um
  rep and thr, 200 fF coupling). Cause: at L = 0.3 um the kit's length factor is 1.2, and the
  comparator's 0.8 mV takes half the budget. Fix: every follower at L = 0.5 um, thr 80 um2.
- **Reading error 28 mV at ss_1v7_105 with the cell as found, 25 to 32 mV at L = 0.5 um.**
  Cause: the offset rose 0.1 mV/K (3.2 mV at -40 C to 17.6 mV at 105 C, typical process) as rep
  ran at a higher density than the det followers' peak conduction; the three locked corners mix
  process and temperature and hide it. Fix: rep and thr widened at the same current (96, 136,
  192 um tried, each over -40, 25 and 105 C at typical; 160 um chosen), which holds det - rep at
  500 mV within 2 mV over temperature.
- **Gain moved 2.5% with the MIM corner.** Cause: the coupling ratio with 200 fF against 47 fF
  of gate-side load. Fix: 392 fF coupling, which also raises G to 0.343; the tank load grows
  only about 4 fF with it (estimate from the series pair), because the gate side dominates.
- **The trip moved 11 mV lower at slow-cold than the detector's own line predicts** (trip bench
  488.75 mV against 500.1 mV from det - rep and thr - rep). Cause: the comparator's kick at
  evaluation leaves det (5 uA sink, class-C followers) and thr (40 uA follower) at different
  rates; in a debug copy of the trip bench the decision flipped with det - thr 5.1 mV below zero
  before evaluation at slow-cold and 3.0 mV at typical. Fix: hold capacitors 1.35 -> 2.74 pF
  (the same for det, rep and thr), with the det sink raised to 7.5 uA to keep det's tracking.
- **Slower tracking with the larger hold.** Symptom: at 2.74 pF and 5 uA a one-LSB step was
  16 to 19% short at the next decision (typical). Cause: a class-C follower's small-signal time
  constant is C nV_T / I. Fix: 7.5 uA (and 60 uA for rep and thr): 6.5% at typical, but up to
  13.8% at 105 C with res high (ss_1v7_105, ff_1v9_105_rc_high), about 2.3 mV at the tank on a
  17 mV step. Left open: 10 uA gives 2.3% at typical, but widened the trip's corner spread from
  21 to 25.5 mV.
- **The trip bench lost one sample** (tt sample 9 of the cell as found). Cause: benches/lib/det_trip
  was rewritten while the run was going, and the sample called the new script with the old
  deck's arguments. Not a design failure; that run has 15 samples.
- **`goto` to a label further down fails in an ngspice script** ("label done not found").
  Fix: the scripts check a flag instead.
- **Numbers passed as script arguments keep six digits** (12.121212 arrives as 12.1212), so
  known answers are compared with a tolerance of 1e-3 mV.

## Attempts

| # | cell | run (schematic) | result |
|---|---|---|---|
| A | as found: det 24 / 0.3, rep and thr 96 / 0.3 at 40 uA, 200 fF, 1.35 pF, 54 um poly | trip, tt_1v8_25, 16 samples | 502.75 to 522.25 mV, sigma 5.33 mV, 3 sigma 16.0 (15 runs) |
| A | same | detector, ss_1v7_105 (its own typical constants: gain 0.33001, off 8.226 mV) | err_mv 28.3, off_mv 16.75 |
| B | L = 0.5 um for det (24) and rep, thr (96) | detector, tt at -40 / 25 / 105 C | off_mv 3.21 / 8.44 / 17.63, gain 0.3214 / 0.3149 / 0.3049, worst 25.7 at 105 C; 31.9 at ss_1v7_105 |
| C | B with rep, thr 192 um | detector, tt at -40 / 25 / 105 C | off_mv -19.96 / -17.85 / -13.33, worst 11.6 |
| D | B with rep, thr 136 um | detector, tt at -40 / 25 / 105 C | off_mv -8.61 / -4.96 / 1.90, worst 18.3 |
| E | rep, thr 160 um, 392 fF coupling | detector at six corners | gain 0.347, worst 17.1 (ss_1v7_m40), load 40 fF; tracking -8.6 to -11% at 105 C (54 um poly) |
| F | det 16 / 0.5, rep, thr 112 / 0.5, 36 um poly | trip, tt, 16 samples | sigma 4.23 mV, 3 sigma 12.7; load 30 fF; not kept, as ff_1v9_105 has 4.5% less G |
| G | det 24 / 0.5, rep, thr 160 / 0.5, 392 fF, 36 um poly, 1.35 pF, 5 / 40 uA | trip, tt, 16 samples | 499.75 to 515.25, sigma 3.95 mV |
| G | same | trip, three corners, 6 samples | tt 500.75 to 506.75, ss_1v7_m40 485.25 to 490.75 (3.75 mV above the window), ff_1v9_105 510.75 to 516.25 |
| G | same | trip, three corners, no mismatch | 504.25 / 488.75 / 514.75 mV |
| H | G with 2.74 pF hold | trip, three corners, no mismatch; detector tt | 507.75 / 499.25 / 512.25 mV; tracking -16.2 / -18.8% |
| I | H with 10 / 80 uA | same | 525.25 / 511.75 / 537.25 mV (vthr 1.642 V); tracking -2.3 / -2.6% |
| J | H with 7.5 / 60 uA (kept) | same | 517.25 / 505.75 / 526.75 mV (vthr 1.642 V); tracking -6.9 / -7.7%; vthr then 1.639 V |

All trips in this table were made with the vthr of their time (1.643, 1.642 or 1.639 V), so
only their spreads and sigmas compare across rows.

## Whole circuit at typical

`make typ` (`signoff sim signoff/cuelc.toml function --corner tt_1v8_25`, trim logic in the
loop) with the new cell: trial codes 16, 8, 4, 6, 7 with decisions 1, 1, 0, 0, 1; final code 6,
amp_mv 491.92 (497.03 before, the README's figure), f_ghz 2.4536, power_mw 5.670 (5.466 before),
det supply 0.127 mA. At ss_1v7_m40 and ff_1v9_105 (`signoff sim signoff/cuelc.toml function
--corner ss_1v7_m40,ff_1v9_105`) the search ends at the same codes as before, 7 and 4, with
475.63 and 488.38 mV (480.23 and 494.15 before), 4.736 and 6.608 mW. The amplitude at a given
code is about 1% lower with the detector's larger load.

## CI time

The new rows add about 18 trip runs of 28 to 45 s (about 11 CPU-minutes), 18 comparator runs of
about 27 s (8 CPU-minutes) and three short .noise runs; det_const reads the detector run at
typical that det_err already makes. The detector bench itself grew from about 60 to 70 to 120 s
a run when three simulations share the machine.

## Measurement code and its tests

| script | what it makes | cases |
|---|---|---|
| benches/lib/det_trip | trip_mv from the drives and decisions of a search | a search above and one below the start, the same decisions reversed; a decision neither 0 nor 1, unequal lengths, a missing vector, one side only, crossed decisions |
| benches/lib/det_fit | gain, off_mv, each reading error, err_mv, const_drift_mv | the worst error at the top, inside (negative) and at the bottom of the range; constants that fit; unequal lengths, a missing vector, an unmeasured level, no spread, zero gain |
| benches/lib/det_load | load_ff, load_kohm | 30 fF beside 40 kohm; a flat voltage; a missing current |

`make det-test` (mk/det-test.mk) runs tests/cases/det_measures.sp, which must print
"det_measures: PASS" after all 36 checks, then applies each deliberate test bug
tests/cases/det_*.patch to a copy under build/det-test/, where the deck must print FAIL: a halved
gain, the offset's sign, a signed worst, the drift at one end only, a doubled error scale,
unequal lengths accepted, a trip without its half, inverted decisions, the last drive in place
of the closest, an unclear decision taken as below, the admittance's sign, hertz for radians.
All 12 are caught.
