# Crossings of the specification's ranges

The locked corners put the passives with the transistors: slow transistors at 1.7 V and
-40 C with resistors and capacitors high (ss_1v7_m40), fast transistors at 1.9 V and 105 C
with them low (ff_1v9_105). The ranges also allow the other combinations, so each block's
shortest bench was run once at the crossings below, on the schematic. The core is judged by
its startup and freq benches, the comparator and the buffer by their own benches, and the
whole circuit, with cuelc_trim in the loop, by the function bench (`make logic-lib` first).

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_1v7_105 | ss | 1.7 | 105 | high |
| ss_1v7_m40_rc_low | ss | 1.7 | -40 | low |
| ff_1v7_105 | ff | 1.7 | 105 | low |
| ff_1v9_m40 | ff | 1.9 | -40 | low |
| ff_1v9_105_rc_high | ff | 1.9 | 105 | high |
| ss_1v7_m40 (locked) | ss | 1.7 | -40 | high |
| ff_1v9_105 (locked) | ff | 1.9 | 105 | low |

The first five are corners of signoff/crossings.toml and were run with
`signoff sim signoff/crossings.toml BENCH --corner NAME`. The two locked corners are the
slow and fast corners of signoff/cuelc.toml and were run with
`signoff sim signoff/cuelc.toml BENCH --corner NAME`. The detector and its trip point are
not in these tables. The detector's row at ss_1v7_105, det_err_crossings, stays in
signoff/crossings.toml as it is.

## Core, comparator and buffer

The limits are those of the specification and the project's own rows: 2.2 to 2.7 GHz at
every code, t90 at most 100 ns at code 0, a decision time of at most 2 ns and a buffer
swing of at least 400 mV. The comparator's offset is the bisection's result at 0.7 V and
1.2 V. Without mismatch it is 2.4 uV in magnitude at every corner, half the 4.9 uV
bisection step, so it reads as zero. The tail codes' peaks come from the freq bench.

| corner | f_ghz, codes 0 to 31 | peak at codes 0, 16, 31 (mV) | t90_ns | tdec_ns at 0.7 V, 1.2 V | swing_mv | verdict |
|---|---|---|---|---|---|---|
| ss_1v7_105 | 2.3076 to 2.3209 | 298.5, 609.5, 882.4 | 20.63 | 1.188, 0.986 | 756.47 | pass |
| ss_1v7_m40_rc_low | 2.5998 to 2.6100 | 463.2, 867.0, 1182.1 | 14.45 | 1.869, 0.979 | 595.14 | pass |
| ff_1v7_105 | 2.5806 to 2.5914 | 394.8, 770.4, 1072.9 | 14.52 | 0.807, 0.664 | 565.37 | pass |
| ff_1v9_m40 | 2.5937 to 2.6082 | 457.1, 852.0, 1157.5 | 12.69 | 0.880, 0.476 | 574.38 | pass |
| ff_1v9_105_rc_high | 2.3077 to 2.3182 | 295.3, 605.1, 876.6 | 19.33 | 0.675, 0.523 | 719.99 | pass |
| ss_1v7_m40 (locked) | 2.3239 to 2.3357 | 350.7, 666.5, 957.4 | 17.48 | 1.809, 1.027 | 757.29 | pass |
| ff_1v9_105 (locked) | 2.5819 to 2.5926 | 400.3, 779.0, 1085.9 | 13.73 | 0.685, 0.521 | 576.57 | pass |

## Whole circuit

The function bench searches from 100 ns and ends at 600 ns. The limit is 450 to 550 mV of
differential peak at the searched code. Each trial is written as code and decision
(1 when the amplitude is above target, so the bit is cleared).

| corner | trials | code | amp_mv | f_ghz | power_mw | verdict |
|---|---|---|---|---|---|---|
| ss_1v7_105 | 16/1, 8/0, 12/1, 10/1, 9/0 | 9 | 473.43 | 2.3224 | 6.563 | pass |
| ss_1v7_m40_rc_low | 16/1, 8/1, 4/1, 2/0, 3/1 | 2 | 503.72 | 2.6141 | 3.996 | pass |
| ff_1v7_105 | 16/1, 8/1, 4/0, 6/1, 5/0 | 5 | 511.76 | 2.5989 | 5.824 | pass |
| ff_1v9_m40 | 16/1, 8/1, 4/1, 2/0, 3/0 | 3 | 521.75 | 2.6170 | 4.561 | pass |
| ff_1v9_105_rc_high | 16/1, 8/0, 12/1, 10/0, 11/1 | 10 | 488.99 | 2.3217 | 7.565 | pass |
| ss_1v7_m40 (locked) | 16/1, 8/1, 4/0, 6/0, 7/0 | 7 | 480.23 | 2.3367 | 4.542 | pass |
| ff_1v9_105 (locked) | 16/1, 8/1, 4/0, 6/1, 5/1 | 4 | 494.15 | 2.5994 | 6.396 | pass |

## Findings

- Every block passes at every crossing, so no crossing of these blocks becomes a row of
  signoff/crossings.toml. Its benches other than the detector stay listed so that the runs
  above can be repeated.
- The search ends at code 2 at ss_1v7_m40_rc_low and at code 3 at ff_1v9_m40. With the
  capacitors low the tank runs at 2.60 GHz, and the coil's parallel loss resistance grows
  as the square of the frequency, while its metal loses less at -40 C. Code 0 then gives
  463 mV and 457 mV, against 351 mV at the locked slow corner. The trim still lands there,
  but only 87 mV of the window is left above code 0: a part whose code-0 amplitude is above
  550 mV cannot be trimmed down. No mismatch samples were run at these crossings.
- The longest decision time of the comparator is at ss_1v7_m40_rc_low (1.869 ns at 0.7 V),
  longer than at the locked slow corner (1.809 ns) with the same transistors. The only
  passives in cuelc_cmp are its two MIM capacitors from the clock to the inputs, so the
  difference comes from their value. It is within the 2 ns budget by 0.13 ns.
- The lowest frequency is 2.3076 GHz (ss_1v7_105, code 0) and the highest 2.6141 GHz
  (ss_1v7_m40_rc_low, the whole circuit at code 2). Both stay inside 2.2 to 2.7 GHz.
- The freq bench reads 10 to 12 MHz below the whole circuit at the same code (tt_1v8_25,
  code 6: 2.4530 against 2.4628 GHz; ss_1v7_m40_rc_low, code 2: 2.6017 against
  2.6141 GHz), which suggests that its 75 fF a side is a little more than the detector's
  and the buffer's inputs load the tank with. The whole circuit's highest frequency at any code is then about 2.62 GHz,
  still 80 MHz inside the limit.

## Extracted core and resized detector

The tables above are the first round, on the schematic core with the detector as first
built. The crossings were run again after the core was drawn (merged extraction, 93 fF of
detector and buffer input a tank side) and the detector's threshold path was sized for
matching. signoff/crossings.toml now simulates the extracted core. Commands:
`signoff sim signoff/crossings.toml BENCH --corner NAME`.

| corner | f_ghz, codes 0 to 31 | peak at codes 0, 16, 31 (mV) | t90_ns | verdict |
|---|---|---|---|---|
| ss_1v7_105 | 2.3118 to 2.3288 | 312.2, 638.6, 919.4 | 20.46 | pass |
| ss_1v7_m40_rc_low | 2.5832 to 2.5954 | 494.9, 926.8, 1214.7 | 14.58 | pass |
| ff_1v7_105 | 2.5675 to 2.5801 | 406.7, 792.3, 1084.2 | 14.84 | pass |
| ff_1v9_m40 | 2.5783 to 2.5950 | 485.6, 895.9, 1177.4 | 12.40 | pass |
| ff_1v9_105_rc_high | 2.3121 to 2.3251 | 306.8, 627.4, 903.0 | 18.93 | pass |

The detector and its trip, with the final cell (sinks 15 uA and 120 uA, vthr 1.632 V, gain
and offset fixed at typical: 0.33245 and -14.151 mV):

| corner | err_mv (limit 25) | gain | off_mv | trip_mv |
|---|---|---|---|---|
| ss_1v7_105 | 11.44 | 0.3254 | -10.11 | 506.25 |
| ss_1v7_m40_rc_low | 9.92 | 0.3346 | -17.19 | 512.25 |
| ff_1v7_105 | 18.20 | 0.3152 | -9.23 | 524.25 |
| ff_1v9_m40 | 7.41 | 0.3356 | -16.84 | 513.25 |
| ff_1v9_105_rc_high | 13.48 | 0.3265 | -9.74 | 506.75 |
| tt_1v8_25 (locked) | 4.93 | 0.3325 | -14.15 | 509.75 |
| ss_1v7_m40 (locked) | 21.12 | 0.3451 | -17.18 | 495.25 |
| ff_1v9_105 (locked) | 17.87 | 0.3154 | -9.25 | 522.75 |

The whole circuit, in two rounds. With the detector's sinks at 7.5 and 60 uA (the first
matched cell) the loop missed at ff_1v9_105_rc_high:

| corner | sinks 7.5 / 60 uA: code, amp_mv | sinks 15 / 120 uA: code, amp_mv | f_ghz | power_mw |
|---|---|---|---|---|
| ss_1v7_105 | 7, 452.54 | 9, 492.10 | 2.3244 | 6.977 |
| ss_1v7_m40_rc_low | 0, 479.06 | 0, 478.85 | 2.5908 | 4.195 |
| ff_1v7_105 | 3, 475.17 | 4, 499.19 | 2.5797 | 6.063 |
| ff_1v9_m40 | 1, 496.63 | 1, 496.36 | 2.5964 | 4.777 |
| ff_1v9_105_rc_high | 7, 445.50 (fail) | 9, 484.39 | 2.3229 | 7.830 |

With 7.5 uA the search's second trial (code 16 to 8, about 70 mV less at det) was judged
above target at ff_1v9_105_rc_high although det - thr was -15.1 mV one ns before the
sampling rise: det falls only through its sink, and it was still high when the comparator
evaluated 50 ns after the step. Doubling the sinks fixed it, and the case stays as the row
function_crossings of signoff/crossings.toml. The reading error at slow-cold rose from 17.6
to 21.1 mV with it (limit 25).

Two decisions near the trip disagree with the sign of det - thr read 1 ns before the
sampling rise: at ss_1v7_m40_rc_low the last trial (code 1) was judged above with -2.6 mV,
and at ss_1v7_m40 (function bench, locked corner) code 6 with -1.4 mV at det. At
ss_1v7_m40 the search then ends at code 5 (470.3 mV), where code 6 gives about 491 mV. The
cause is not traced yet. det still moving between the evaluation and the reading is one
candidate, and the tank's overshoot after an upward code step (settle, 2.9 mV at
ss_1v7_m40) held by the peak detector is another.

With the extracted core and the capacitors low the tank gives 486 to 495 mV at code 0
(ff_1v9_m40, ss_1v7_m40_rc_low): the search ends at codes 0 and 1 there, and a part
whose code-0 amplitude were above 550 mV could not be trimmed down. doc/mc.md says what
would recentre the range.

## Tuning with the band bank and varactor

The tune bench (benches/tune.sp) was run at the three locked corners with
`signoff sim signoff/cuelc.toml tune --corner NAME` and at the five crossings with
`signoff sim signoff/crossings.toml tune --corner NAME`, on the redrawn core (tank MIM
halves of 9.3 um, extracted) with the bank, the varactor and the tank bus estimates as
schematics. Coverage asks for band 0 at vtune 0.4 V at or above 2.495 GHz and band 15 at
1.3 V at or below 2.390 GHz.

| corner | band 0 at 0.4 V (GHz) | band 15 at 1.3 V (GHz) | least overlap (%) | 7/8 carry (%) | picked band | K_VCO (MHz/V) | largest over least |
|---|---|---|---|---|---|---|---|
| tt_1v8_25 | 2.6692 | 2.2492 | 51.3 | 49.6 | 7 | 51.3 to 75.7 | 1.47 |
| ss_1v7_m40 | 2.6305 | 2.1949 | 39.4 | 38.7 | 5 | 37.5 to 66.2 | 1.77 |
| ff_1v9_105 | 2.7005 | 2.3109 | 46.8 | 44.8 | 9 | 35.2 to 69.4 | 1.97 |
| ss_1v7_105 | 2.6165 | 2.1804 | 40.0 | 38.9 | 4 | 39.1 to 69.2 | 1.77 |
| ss_1v7_m40_rc_low | 2.8152 | 2.4072 | 31.2 | 29.4 | 14 | 27.1 to 47.5 | 1.75 |
| ff_1v7_105 | 2.6974 | 2.3099 | 47.0 | 45.0 | 9 | 35.1 to 69.3 | 1.97 |
| ff_1v9_m40 | 2.7187 | 2.3286 | 46.5 | 44.7 | 10 | 34.4 to 67.0 | 1.95 |
| ff_1v9_105_rc_high | 2.5024 | 2.0944 | 54.1 | 53.6 | - | - | - |

The crossings configuration holds only the two coverage rows at its corners (the picked
band and K_VCO of the last row were not recorded). The CI run at 8897e83 (`.ci/run` on a
clean clone, after the start-up kick moved to 100 ps steps) gave the same coverage,
overlap and K_VCO figures at the three locked corners and the five crossings. One crossing misses: at ss, 1.7 V, -40 C
with the capacitors low, band 15 reaches only 2.4072 GHz, 17 MHz short of 2.390 GHz. The
bank and varactor span a capacitance ratio of about 1.37 there against the 1.40 that the
spread of the fixed tank asks for. Tank halves of 10 um reach 2.3812 GHz there, but by the
shift at tt they would take band 0 at ff, 1.9 V, 105 C with the capacitors high to about
2.47 GHz, below 2.495 GHz (an estimate, not run), so the MIM stays at 9.3 um and the row
stays in signoff/pending. A wider span needs a larger bank step and a larger varactor
together, which the least overlap (31% at the cold crossing), K_VCO (76 of 80 MHz/V at tt)
and the loss (24.8% of the allowed 25%) leave little room for.
