# Review table: findings R1..R11 and the runs that show them

The architecture's design review found R1..R11 before any circuit existed. Each row names
the test or run that shows the finding fixed, its result, and the run that made it. Every
figure is from the schematic (no layout exists yet). Figures at a corner that `signoff run`
covers come from the CI run recorded in docs/ci-time.md; the others from `signoff sim
signoff/cuelc.toml BENCH --corner CORNER`, or as the row says. The second review's cases
are in doc/design_review.rst.

| # | finding | test or run | result | run |
|---|---|---|---|---|
| R1 | the search read the previous decision (one clock edge for comparator and logic) | function bench: prints each trial code, the decision the logic samples at the next rise, and det - thr 1 ns before that rise | tt: trials 16, 8, 4, 6, 7 with decisions 1, 1, 0, 0, 1 and det - thr +69.8, +10.5, -18.5, -4.3, +2.9 mV: every decision matches the sign of det - thr for its own code; final code 6, 497 mV. The logic's own order is also checked by `make logic-test` (trials 16, 8, 12, 14, 13 -> 12 against a scripted comparator) | function, tt_1v8_25; `make logic-test` |
| R2 | comparator and follower offsets budgeted as if the detector gain were 1 | not run yet as a row: the mismatch runs of comparator offset and det - thr at the trip belong to the corner and mismatch issue | G is printed at every corner by the detector bench (0.336 tt, 0.347 ss, 0.321 ff). An 8-sample comparator mismatch run during design gave sigma 0.87 / 0.80 mV at 0.7 / 1.2 V (too few samples to call the 0.8 mV target met); the det/thr follower sigma is only estimated (about 3 mV at det, 9 mV at the tank, against 0.7 mV budgeted): open, listed in signoff/pending | detector, all corners; the comparator mismatch run was made during design outside CI (schematic), and no make target repeats it yet |
| R3 | kickback on a bare follower output; det_err measured unloaded | detector bench with a cuelc_cmp clocked at 10 MHz through the kit inverter as its load; prints kick_mv (det - thr step at evaluation) | kick at evaluation 0.09 / 0.08 / 0.30 mV at 500 mV (tt / ss / ff); det_err 4.1 / 11.4 / 16.5 mV, limit 25 | detector, tt_1v8_25 (and ss, ff) |
| R4 | peak-detection offset's temperature term not carried by a DC replica | det_err at all three corners, error at 500 mV printed at each | error at 500 mV: -3.7 / -0.9 / -2.1 mV (tt / ss / ff) | detector, all corners (not required by this first cut; run) |
| R5 | one bias pin fed two blocks | separate idet and ibuf; the function bench prints each block's supply current beside its block bench | tt, averaged over one clock period at the final code: core 1.965 mA, detector 13.7 uA (its bench 13.8 uA into vdd), comparator 4.9 uA, buffer 0.980 mA (its bench 1.001 mA with ibuf), kit cells 2.6 uA; blocks 2.966 mA of the 3.037 mA total (the rest is the three reference currents) | function, tt_1v8_25; detector, buf |
| R6 | inverted code and enable at the DAC | non-inverting kit buffers, active-high pins; the function bench prints the tail current at the final code | tt: code 6, core current 1.965 mA against the DAC table's 1.964 mA at code 6 | function, tt_1v8_25; freq (DAC table) |
| R7 | the model's validity flags | not run yet: the model does not exist (listed in signoff/pending) | - | - |
| R8 | tail on through the mirror gate, about 90 ns | series switches in every leg, mirror gate biased; the startup bench prints ton beside t90 | ton 0.86 ns, t90 15.43 ns at tt; ton 1.28 ns, t90 17.48 ns at ss_1v7_m40 (limit 100) | startup, tt_1v8_25 and ss_1v7_m40 |
| R9 | no differential seed | the seeded kick in every deck that runs the oscillator, each with a started-and-settled check that voids the run; the startup bench runs once more with the kick at zero | differential peak 20 to 22 ns after enable: 365 mV with the kick, 5.2e-9 V without (tt); 333 mV and 8.0e-10 V at ss | startup, tt_1v8_25 and ss_1v7_m40 |
| R10 | det and thr below the comparator's range at slow-cold | vbd 1.45 V; comparator decision time at 0.7 and 1.2 V; detector levels at each corner | det 0.724 to 0.963 V over the corners and 300 to 700 mV; comparator decision 1.00 / 0.68 ns at 0.7 / 1.2 V (tt), 1.81 / 1.03 ns (ss, limit 2), 0.69 / 0.52 ns (ff) | comparator and detector, all corners |
| R11 | signoff run too long on 2 cores | docs/ci-time.md: each bench's runs x simulated ns x seconds, one ngspice thread a run | spec check 841 s and faults 52 s of wall time on 8 cores (`.ci/run` 15:04); about 4100 single-thread CPU-s in the benches, so about 35 minutes on 2 cores (estimate); the longest single run is hold at one corner, 9.4 minutes | the CI run recorded there |

R2 and R7 are not run yet: R2's mismatch rows come with the corner and mismatch work, R7 with
the model. Both stand in signoff/pending.
