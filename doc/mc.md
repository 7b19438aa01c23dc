# Mismatch: the closed loop, the fused code, the trim on the model and the trip

`make mc` runs fixed-seed mismatch samples (seeds 1 to N, MC_MM_SWITCH = 1) at the three
locked corners side by side: the function bench (the search on transistors with the trim
logic in the loop), the hold bench (the code searched at 1.8 V and 25 C, fused, and held
at 1.7 V, -40 C and 1.9 V, 105 C) and the trim bench (the search on the model, the picked
code on transistors) with six samples, and the trip bench with 30. The core is simulated
from its merged extraction, the other blocks from their schematics. Every sample's figures
are collected in build/mc/samples.txt.

The function, hold and trip tables below are from the run of `make mc` started at commit
b5b01b0. The trim table is from `make mc` on a clean clone of commit 70c9298, run alone on
the machine until its trip step, which shared the cores with a CI run; its function, hold
and trip samples gave the same figures as the tables from b5b01b0, to the digits shown. An
earlier `make mc` started at nice 19 beside a CI run failed: six hold samples at tt and
two at ss stopped at signoff's 30-minute time-out while CI held the cores.

## Closed loop (function bench)

Limit 450 to 550 mV (rows function and function_typ judge the nominal runs in CI).

| sample | tt_1v8_25: code, amp_mv | ss_1v7_m40: code, amp_mv | ff_1v9_105: code, amp_mv |
|---|---|---|---|
| nominal | 5, 497.66 | 5, 470.32 | 4, 505.46 |
| 1 | 5, 496.11 | 5, 468.58 | 4, 504.27 |
| 2 | 5, 497.20 | 5, 469.86 | 4, 504.90 |
| 3 | 5, 497.37 | 5, 470.06 | 4, 505.30 |
| 4 | 4, 481.75 | 5, 478.46 | 4, 511.03 |
| 5 | 4, 482.76 | 5, 480.23 | 4, 511.80 |
| 6 | 5, 500.68 | 5, 473.94 | 4, 507.71 |

Every sample meets the limit. The least is 468.58 mV (ss_1v7_m40, sample 1). At typical,
samples 4 and 5 end at code 4 (482 mV) and the others at code 5 (496 to 501 mV): the trip
lies near code 5's amplitude there. At ss_1v7_m40 every sample ends at code 5, where
code 6 would give about 491 mV (doc/crossings.md).

## Trim on the model (trim bench)

Limit 450 to 550 mV (rows amp_trim and amp_trim_mc judge these runs in CI, with the same
seeds). Each run characterises its own chip in place, searches on the model and runs the
picked code on transistors. Columns: code, model (mV), transistors (mV).

| sample | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| nominal | 5, 497.48, 498.10 | 5, 470.86, 470.84 | 4, 504.43, 505.93 |
| 1 | 5, 495.90, 496.68 | 5, 469.16, 469.14 | 4, 503.28, 504.79 |
| 2 | 5, 497.16, 497.74 | 5, 470.52, 470.43 | 4, 504.00, 505.59 |
| 3 | 5, 497.45, 498.11 | 5, 470.93, 470.94 | 4, 504.42, 505.84 |
| 4 | 5, 504.33, 504.97 | 5, 479.31, 479.25 | 4, 510.51, 511.49 |
| 5 | 4, 482.93, 483.34 | 5, 480.95, 480.93 | 4, 511.42, 512.45 |
| 6 | 5, 500.60, 501.24 | 5, 474.67, 474.69 | 4, 506.90, 508.42 |

Every sample meets the limit; the least is 469.14 mV (ss_1v7_m40, sample 1), 0.9 mV below
the stretch row's 470 mV, which judges only the nominal runs. The model's error at the
picked code is 0.005 to 1.59 mV. At ss_1v7_m40 the search on the model ends at code 5 as
the search on transistors does: the comparator's offset in the loop, measured in place
(-2.7 to -3.7 mV at det over the nominal run and the six samples), puts the trip on the model near 487 mV,
below code 6's amplitude. A sample of the trim bench is another chip than the same seed of
the function bench (another netlist), so the two tables do not compare sample by sample.

## Fused code (hold bench)

Limit 450 to 550 mV (row amp_hold judges the nominal runs in CI). The code is searched at
1.8 V and 25 C in the corner's process with the sample's devices, then held at 1.7 V,
-40 C and at 1.9 V, 105 C. Columns: code, amplitude at the search, held cold, held hot (mV).

| sample | tt_1v8_25: code, searched, 1.7 V -40 C, 1.9 V 105 C | ss_1v7_m40: code, searched, 1.7 V -40 C, 1.9 V 105 C | ff_1v9_105: code, searched, 1.7 V -40 C, 1.9 V 105 C |
|---|---|---|---|
| nominal | 5, 497.7, 528.3, 472.1 | 7, 483.6, 512.6, 459.2 | 2, 484.8, 516.6, 455.9 |
| 1 | 5, 496.1, 526.4, 470.8 | 7, 482.1, 510.8, 458.0 | 2, 483.9, 515.3, 455.1 |
| 2 | 5, 497.2, 527.7, 471.8 | 7, 483.2, 512.3, 458.9 | 3, 509.7, 542.0, 480.7 |
| 3 | 5, 497.4, 528.2, 472.1 | 7, 483.1, 512.3, 458.8 | 3, 509.3, 541.4, 480.4 |
| 4 | 4, 481.7, 514.4, 454.5 | 7, 490.1, 521.9, 464.1 | 2, 491.9, 526.1, 461.2 |
| 5 | 4, 482.8, 515.7, 455.3 | 7, 491.2, 523.3, 465.0 | 2, 492.7, 527.2, 461.9 |
| 6 | 5, 500.7, 532.5, 474.6 | 7, 486.4, 516.6, 461.4 | 2, 488.4, 521.4, 458.7 |

Every sample meets the limit, but with little margin when hot: 454.5 mV at typical sample
4 and 455.1 mV at ff_1v9_105 sample 1. The drift after fusing is -24 to -31 mV hot and
+29 to +35 mV cold over every sample, so a part whose search ends low (a code down, as
typical samples 4 and 5) is the one that comes near 450 mV hot.

## Trip (trip bench, 30 samples)

The tank amplitude at which the comparator flips (trip bench, seeds 1 to 30 at each
corner, schematic detector and comparator). The own row trip holds seeds 1 to 6 to 481.5 to
535.5 mV in CI, and the trim budget allows a 3 sigma of at most 15 mV.

| figure (mV) | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| least | 498.25 | 484.25 | 510.25 |
| greatest | 517.25 | 502.75 | 530.75 |
| mean | 509.32 | 495.00 | 522.57 |
| sigma | 4.03 | 3.91 | 4.19 |
| 3 sigma | 12.1 | 11.7 | 12.6 |
| without mismatch (`signoff sim ... trip --corner C --samples 0`) | 509.75 | 495.25 | 522.75 |

Every sample lies inside 481.5 to 535.5 mV, and 3 sigma is at most 12.6 mV (ff_1v9_105).

| sample | tt_1v8_25 | ss_1v7_m40 | ff_1v9_105 |
|---|---|---|---|
| 1 | 506.75 | 492.25 | 519.25 |
| 2 | 505.75 | 491.75 | 519.75 |
| 3 | 509.25 | 494.75 | 522.75 |
| 4 | 510.75 | 496.75 | 524.25 |
| 5 | 512.25 | 497.75 | 525.75 |
| 6 | 511.25 | 497.25 | 525.25 |
| 7 | 505.75 | 491.75 | 518.75 |
| 8 | 510.75 | 496.25 | 523.75 |
| 9 | 508.25 | 494.25 | 521.25 |
| 10 | 517.25 | 502.75 | 530.75 |
| 11 | 508.25 | 494.25 | 521.75 |
| 12 | 512.75 | 498.25 | 525.25 |
| 13 | 503.25 | 489.25 | 516.75 |
| 14 | 504.75 | 490.25 | 517.25 |
| 15 | 512.25 | 497.75 | 524.75 |
| 16 | 501.75 | 487.75 | 515.75 |
| 17 | 498.25 | 484.25 | 510.25 |
| 18 | 511.75 | 496.75 | 524.75 |
| 19 | 512.25 | 498.25 | 525.25 |
| 20 | 507.75 | 493.25 | 521.75 |
| 21 | 511.75 | 497.25 | 525.75 |
| 22 | 506.25 | 492.25 | 519.25 |
| 23 | 510.25 | 495.75 | 523.25 |
| 24 | 511.75 | 497.75 | 524.75 |
| 25 | 511.75 | 496.75 | 526.25 |
| 26 | 514.75 | 500.25 | 528.75 |
| 27 | 513.25 | 499.25 | 526.25 |
| 28 | 510.75 | 496.25 | 523.75 |
| 29 | 507.25 | 492.75 | 520.25 |
| 30 | 510.75 | 496.25 | 523.75 |

## Code range

With the extracted core the tank gives 393 mV at code 0 at typical and rises about 23 mV a
code, so 500 mV falls near code 4.5 (freq, tt_1v8_25). Every sample above ends at code 4
or 5 at typical, 5 at slow-cold and 4 at fast-hot, and the cold crossings with the
capacitors low end at codes 0 and 1 (doc/crossings.md), where code 0 already gives 486 to
495 mV. A part whose code-0 amplitude lies above 550 mV cannot be trimmed down, and that
margin is about 55 mV at those crossings. No sample here came near it, but six samples
and one run a crossing do not bound it.

The range is set by the tank's loss (the coil's, about 370 ohm differential at 2.45 GHz)
and by the 1.5 mA base and 80 uA step, all three fixed by the specification. Putting
500 mV near code 16 (2.78 mA instead of about 1.86 mA) would need the parallel loss to
fall by about 1.86 / 2.78, to about 250 ohm: a kit poly resistor of about 750 ohm across
the tank (or 375 ohm from each side to the centre tap). That costs about 0.9 mA of tail
current at the searched code, 1.7 mW at 1.8 V (5.8 to 7.5 mW against the 16 mW limit). It
also cuts the start-up loop gain at slow-cold, code 0, from about 2.0 (R_L 297 ohm) to
about 1.45 (213 ohm), below the 2 that the start-up budget asks for, so the pair would need
about 1.4 times its gm at 1.5 mA, a wider pair with more capacitance and a smaller MIM to
recentre the tank. The step per code would fall to about 15 mV, which shrinks the
quantisation term by a third. This is an architecture change and needs the review that such changes
get; no limit moves with it.
