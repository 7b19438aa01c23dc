# CI time: each bench's runs x simulated ns x seconds

Every ngspice run is one thread (signoff's spiceinit sets num_threads = 1), and signoff
runs the benches, corners and samples side by side. Seconds are each run's wall time from
its deck to its log (build/signoff/CONFIG/spec/BENCH/CORNER/), one corner or sample.

## Run at 8897e83 (kick at 100 ps, one search a loop bench)

`.ci/run` on a clean clone of commit 8897e83 (8 cores, HOME empty, a copy of shared/
beside it, nothing else running) exited 0. `make test` took 1651 s (27:31); the whole
`.ci/run`, under `/usr/bin/time`, took 27:34 wall and 10,889 s of user time (181.5
CPU-minutes) and 151 s of system time. The run before it, on a clean clone of 3b96960
(the same benches, with the side configurations at normal priority), took 1718 s for
`make test` and 11,009 s of user time. Both gave the same figure to the last digit in
every row of signoff/cuelc.toml and signoff/crossings.toml.

The cuts against the run at 806cd42 (63:32 on 8 cores, 21,682 s of user time, design
review J4), each checked beside the old deck at tt (doc/notes.md, "Run time of the
benches"):

- the start-up kick steps every 100 ps, not 10 ps, in every bench (about half the CPU of
  every oscillator run);
- function and hold pick their band from an 82 ns probe at a fused code 12, so the search
  runs once, and the hold's held runs are 250 ns instead of 300;
- the trip bench makes seven decisions in 720 ns (960 before) and the comparator bench's
  runs are 20 and 120 ns (60 and 200 before);
- the detector and bank faults are judged at typical alone;
- the unit tests run four at a time, and the side configurations at nice 19.

| bench | runs | runs x simulated ns | s a run | s, all runs |
|---|---|---|---|---|
| trim | 21 | 30 .ac, 3 x 12 ns, .dc, .op, .ac, 2 x 32 ns, 6 x 17 ns, 1 x 48 ns; nominal runs 2 to 4 x 30 ns more at the channel settings | 129 to 215 | 3270 |
| hold | 3 | 48 .ac, 1 x 82 ns probe, 1 x 700 ns, 2 x 250 ns | 544 to 561 | 1657 |
| function | 3 | 16 .ac, 1 x 82 ns probe, 1 x 702 ns | 336 to 344 | 1017 |
| trip | 18 | 1 x 720 ns at 5 ps | 44 to 53 | 864 |
| settle | 3 | 16 .ac, 6 x 50 ns, 1 x 660 ns | 254 to 268 | 784 |
| model_check | 1 | as trim's characterisation and 4 x 12 ns at the varactor's ends, 23 x 30 ns, 18 x 14 ns | 629 | 629 |
| freq | 3 | 16 .ac, 32 x 20 ns | 172 to 185 | 542 |
| comparator | 19 | 2 x (12 x 20 ns + 1 x 120 ns) | 11 to 15 | 224 |
| detector | 3 | 5 x 252 ns + 1 x 552 ns | 67 to 75 | 211 |
| tune | 3 | 35 .ac, 10 to 13 x 20 ns | 56 to 75 | 202 |
| flow | 1 | the stock OpenROAD flow on 2 cores | 107 | 107 |
| phase_noise | 1 | band pick, 3 x 16 ns, 2 x 168 ns, .noise | 89 | 89 |
| startup, pushing, buf, cmp_noise, logic | 9 | as before | 1 to 37 | 68 |
| faults: top_buf_supply, det_replica, bank_bit_units, logic_cmp_sense | 4 | trim, detector and tune at tt, logic | 0 to 218 | 352 |
| crossings: function, detector, tune | 7 | as above, at their own corners | 1243 to 1496 (at nice 19) | 9027 |
| core: dac | 3 | .op at five codes | 282 to 297 (at nice 19) | 863 |

| check | wall |
|---|---|
| unit tests, four at a time | about 150 s |
| signoff/cuelc.toml, spec (41 rows) | 1261 s |
| signoff/cuelc.toml, faults | 248 s |
| signoff/crossings.toml, spec, beside the above | 1498 s |
| signoff/core.toml, beside the above | 355 s spec, 644 s faults |

The side configurations' seconds are mostly waiting: at nice 19 their runs take the cores
that signoff/cuelc.toml leaves idle, so a tune run that needs about 55 CPU-s ended after
about 1,250 s. At one priority (the run at 3b96960) they shared the cores for the first
eight minutes, and two runs a core cost each about 35% more CPU (eight and sixteen copies
of one 48 ns picked-code run side by side: 20.2 to 22.3 s and 25.8 to 30.3 s of user time
each, against 20.4 s alone). In CI the lower priority saved only 120 s of user time and 67 s
of wall, because the overlap was short.

The longest run is hold at one corner, 561 s, so no run is near 20 minutes. `make test`
is under 30 minutes on 8 cores, but 181.5 CPU-minutes is over the 150 aimed at
(signoff/pending, ci_time). The trim bench is the largest part (3270 s in 21 runs; the six comparator runs
are about 40% of each sample's simulated time), then the loop benches
hold and function, whose 700 ns searches are set by the 10 MHz clock. No 2-core run was
made; from the user time, a 2-core machine would take about 95 minutes for the sign-off
runs (an estimate).

The hold_channel bench (the correction in the loop at the channels, out of CI) took 823,
833 and 847 CPU-s at tt_1v8_25, ss_1v7_m40 and ff_1v9_105 (`signoff sim signoff/cuelc.toml
hold_channel --corner CORNER`, each beside two others, with the KLU solver that the decks
then had; doc/notes.md): 82 ns probe, 700 ns search, 2 x 750 ns held runs.

## Earlier runs

Two runs are compared. The old one is `.ci/run` on a clean clone of commit 5273853, with the
core simulated from its schematic (HOME empty, 8 cores, nothing else running). The new one
is `.ci/run` on a clean clone of commit bed0a03, with the core simulated from its merged
extraction (HOME empty, 8 cores). During the new run `make mc` ran beside it at nice 19,
so it took only the cores that CI left idle.

### Devices

The whole-circuit deck of the function bench, flattened (MOSFETs, then capacitors of any
kind):

| core netlist | MOSFETs in the core | MOSFETs in the deck | capacitors in the deck |
|---|---|---|---|
| schematic (old) | 48 | 157 | estimated wire loads only |
| Magic's extraction, one device a finger | 450 | 559 | 407 |
| merged extraction (new, tools/merge_fingers.py) | 50 | 159 | 407 |

The merged netlist keeps all 358 capacitors of Magic's netlist. On Magic's own netlist
the pushing bench took 100 CPU-s against 23 on the merged one, with the same figure
(5.2384 against 5.2377 MHz/V at tt_1v8_25, on the layout before its last change). Before
the merge, the hold bench at one corner was estimated at about 2,070 s, and a whole run at
about 280 CPU-minutes (review E1).

### Benches

| bench | corners x samples | runs a corner x simulated ns | old s a run | new s a run | new CPU-s, all runs |
|---|---|---|---|---|---|
| freq | 3 | 32 x 20 ns | 141 to 147 | 182 to 195 | 562 |
| startup | ss_1v7_m40 | 1 x 120 ns + 1 x 30 ns (kick at zero) | 32 | 42 | 42 |
| pushing | tt_1v8_25 | 2 x 30 ns | 15 | 19 | 19 |
| detector | 3 | 5 x 252 ns + 1 x 552 ns | 50 to 53 | 53 to 54 | 160 |
| comparator | ss_1v7_m40, and 6 samples at each of the 3 corners | 2 x (12 x 60 ns bisection + 1 x 200 ns) | 20 | 20 to 29 | 461 |
| trip (new) | 3 x 6 samples | 1 x 960 ns | - | 28 to 32 | 538 |
| cmp_noise (new) | 3 | 1 short transient + .noise | - | 1 to 2 | 4 |
| buf | 3 | 1 x 30 ns | 0 to 1 | 0 to 1 | 2 |
| settle | 3 | 6 x 50 ns + 1 x 660 ns | 224 to 228 | 263 to 267 | 796 |
| function | 3 | 1 x 702 ns, trim logic in the loop | 313 to 317 | 358 to 368 | 1091 |
| hold | 3 | 1 x 700 ns search + 2 x 300 ns held | 555 to 567 | 710 to 721 | 2145 |
| faults: det_replica | 3 | as detector | about 50 | about 55 | about 160 (58 s for the check) |
| crossings: detector, function (new) | 1 each | as detector, as function | - | 64, 461 | 525 |
| core: dac and its layout fault (new) | 3 | .op at five codes | - | 3 | 12 |

### Totals

| | old | new |
|---|---|---|
| `.ci/run`, wall | 15:04 | 26:31 |
| `.ci/run`, CPU (user) | 4099 s | 6408 s |
| signoff run signoff/cuelc.toml, spec check | 841 s | 1037 s |
| longest single run | hold, 567 s | hold, 721 s |

The longest run, hold at one corner, sets the floor with any number of cores. On 2 cores
the new run's bench CPU time, about 6500 s, would take about 55 minutes (an estimate from
these figures; no 2-core run was made), inside the 120-minute limit, and the whole run is
inside the 150 CPU-minutes of review R11.

### Run with the model, the trim and the logic (commit 4b246a5)

`.ci/run` on a clean clone of commit 4b246a5 in a `mktemp -d` folder (HOME empty, 8 cores)
passed in 2725 s (45:25) for `make test`. `make mc` ran beside it at nice 19 from another
clone, so this run did not have the machine to itself. Seconds below are each run's wall
time from its command line to its log, from the run folders of that CI run.

| bench | corners x samples | runs a corner x simulated ns | s a run | s, all runs |
|---|---|---|---|---|
| trim (new) | 3 x (nominal + 6 samples) | .dc, .op, .ac; 2 x 48 ns; 6 x 30 ns; 1 x 48 ns; Icarus search | 177 to 191 | 3821 |
| model_check (new) | tt_1v8_25 | as trim's characterisation, then 14 x 48 ns | 529 | 529 |
| logic (new) | no corners | Icarus: logic bench and reset test | under 1 | 0 |
| flow (new) | no corners | the stock OpenROAD flow on 2 cores | 71 | 71 |
| freq | 3 | 32 x 20 ns | 180 to 184 | 545 |
| function | 3 | 1 x 702 ns | 348 to 352 | 1050 |
| hold | 3 | 1 x 700 ns + 2 x 300 ns | 662 to 674 | 2000 |
| settle | 3 | 6 x 50 ns + 1 x 660 ns | 257 to 263 | 781 |
| comparator | 19 | as before | 19 to 24 | 398 |
| trip | 18 | 1 x 960 ns | 27 to 30 | 519 |
| detector, startup, pushing, buf, cmp_noise | as before | as before | 0 to 58 | 242 |

| check of signoff/cuelc.toml | wall |
|---|---|
| spec (25 rows) | 1541 s |
| faults (det_replica, logic_cmp_sense, top_buf_supply) | 728 s |

The runs of cuelc.toml add up to about 9,960 s, about 166 CPU-minutes, above the 150 of
review R11; the faults add about 700 s, most of it the model fault's model_check. Two
runs set the floor with any number of cores: hold (674 s) and model_check (529 s, and again
under the model fault). On 2 cores the whole run would take about 95 minutes from these
figures (an estimate; no 2-core run was made), inside the 120-minute limit and over the
30-minute aim. The trim bench is the largest share, and its six comparator runs are 180 of the
324 ns that each sample simulates.


### Plan for the tuning benches (estimates made before they were written)

The estimates scale the 4b246a5 run by simulated time: the core, coil and tank simulate
at about 0.28 s a ns (freq: 32 x 20 ns in 180 s), the whole circuit at about 0.5 s a ns
(function: 702 ns in 350 s), and a .ac over the 16 bands costs a few seconds. The band
bank and varactor add a few devices, which we count at about 10% on every run.

| bench | runs x simulated ns | CPU-s, all corners | change |
|---|---|---|---|
| band pick in every oscillator bench | 16 x .ac, one first transient reused | about 60 | new |
| tune (3 corners and 5 crossings) | 32 x .ac, 1 x 20 ns, 1 x 70 ns staircase, 1 x 40 ns carry | about 350 | new |
| phase_noise (tt) | 1 x 70 ns with impulses, 1 x 70 ns reference, 1 ps step | about 150 | new |
| channels, on the trim bench | 2 x 48 ns picked-code runs at nominal, three corners | about 170 | new |
| hold, channels | 2 x 150 ns held at the channel settings | about 450 | new |
| trim comparator bisection | 6 x 30 ns to 6 x 17 ns, window +-6 to +-12 mV | -950 | shorter |
| hold, held runs | 2 x 300 ns to 2 x 150 ns | -450 | shorter |
| model_check | frequency at bands 0, 5, 7, 8, 10, 15 at three vtune, .ac with one offset transient | about 60 | new |

With the 10% for the bank, the whole run would stay near 9,900 CPU-s (165 CPU-minutes),
so these cuts alone do not reach 150 CPU-minutes; what the run took is recorded below.

### Run with the band bank and varactor (commit 870e4af)

`.ci/run` on a clean clone of commit 870e4af in a `mktemp -d` folder (HOME empty, 8 cores,
nothing else running), with the three configurations side by side. Seconds are each
run's wall time from its command line to its log, from the run folders of that CI run;
every run has a core of its own, so they stand for CPU-s on a machine whose other cores
are busy. On this machine they are about twice those of the run at 4b246a5 for the same
simulated time (a picked-code run of 48 ns took 52 s with the bank and varactor left
out, against about 27 s at the 4b246a5 run's rate of 0.56 s a ns), so the two tables do not
compare one to one.

| bench | runs | runs x simulated ns | s a run | s, all runs |
|---|---|---|---|---|
| trim | 21 | 16 .ac, 7 .ac, 3 x 12 ns, .dc, .op, .ac, 2 x 32 ns, 6 x 17 ns, 1 x 48 ns; nominal runs 4 x 48 ns more at the channel settings | 499 to 1243 | 14294 |
| hold | 3 | 16 .ac a condition, 1 x 700 ns, 2 x 300 ns | 1334 to 2291 | 5056 and more (see below) |
| function | 3 | 16 .ac, 1 x 702 ns | 1534 to 1690 | 4852 |
| settle | 3 | 16 .ac, 6 x 50 ns, 1 x 660 ns | 858 to 995 | 2827 |
| freq | 3 | 16 .ac, 32 x 20 ns | 767 to 814 | 2372 |
| model_check | 1 | as trim's characterisation, 23 x 30 ns, 18 x 14 ns | 2221 | 2221 |
| trip | 18 | 1 x 960 ns at 5 ps | 80 to 127 | 1710 |
| comparator | 19 | as before | 29 to 47 | 635 |
| tune | 3 | 35 .ac, 10 to 13 x 20 ns | 111 to 142 | 371 |
| phase_noise | 1 | band pick, 3 x 16 ns, 2 x 168 ns, .noise | 191 | 191 |
| detector, startup, pushing, buf, cmp_noise, flow, logic | 13 | as before | 0 to 243 | 711 |
| crossings: function, detector, tune | 7 | as above | 173 to 2043 | 3443 |
| core: dac | 3 | .op at five codes | 12 to 15 | 43 |

`.ci/run` took 105:04 wall and 647 CPU-minutes (user) in all, against the 30 minutes and
150 CPU-minutes aimed at. The faults took 797 s after the spec check's 5315 s, and the
crossings and the core ran beside them. The runs add up to about 42,000 s, about 700
CPU-minutes of wall time a run, against the 150 of review R11: the budget is missed by
far (signoff/pending, ci_time). The trim bench is the largest part. Its 21 runs cost about
the same simulated time as before, so the added cost is the bank and varactor, the
machine's speed and the 23 .ac runs. The hold's two held runs take 300 ns each since the
fuses load at the 100 ns rise. hold_channel (the correction in the loop at the channels,
about 1,800 simulated ns a corner) is out of CI for its time. On a 2-core machine this run
would not fit in 120 minutes.

The trim bench's characterisation was shortened with an accuracy check at tt_1v8_25
(`signoff sim signoff/cuelc.toml trim --corner tt_1v8_25 --samples 0`, extracted): fit
runs of 32 ns against 48 ns moved the fit amplitudes by +0.68 and +0.94 mV and the model's
amplitude at the picked code by +0.78 mV; comparator runs of 17 ns against 30 ns moved the
in-place offset by 0.03 mV; the picked code and its amplitude on transistors were the
same (code 11, 486.61 mV); the characterisation took 292 s against 460 s side by side.

That CI run voided three benches, which were mended and run again alone with
`signoff sim signoff/cuelc.toml BENCH --corner CORNER` (extracted core): model_check
(15 periods did not fit its 8 ns window at band 15; model_err 4.54%, model_f 0.0645%,
model_step 0.86 MHz, model_span 1.116 MHz), hold (`option temp` inside an ng_script left
the temperature unchanged; the decks now set it in their own lines) and the model fault
(the slip stops the characterisation at ss and ff, so the fault is judged by
model_err_pick_tt at typical). The trim bench's channel runs were then shortened to 30 ns
and are skipped for a code the correction kept: `signoff sim ... trim --corner tt_1v8_25
--samples 0` gave channel 497.31 and 498.93 mV against 496.46 and 498.17 mV with 48 ns
runs. No whole `.ci/run` was made after these changes.

