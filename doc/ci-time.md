# CI time: each bench's runs x simulated ns x seconds

The run: `.ci/run` on a clean clone of commit 5273853 (circuits and benches as they are
now; later commits change docs only), HOME empty, 8 cores, 2026-12-25. Every ngspice run
is one thread (signoff's spiceinit sets num_threads = 1); signoff runs the benches and
corners side by side. Seconds are each bench's wall time at one corner, from its deck to
its log (build/signoff/cuelc/spec/BENCH/CORNER/).

| bench | corners | runs a corner x simulated ns | seconds a corner | CPU-s, all corners |
|---|---|---|---|---|
| freq | 3 | 32 x 20 ns (one a tail code) | 141 to 147 | 433 |
| startup | ss_1v7_m40 | 1 x 120 ns + 1 x 30 ns (kick at zero) | 32 | 32 |
| pushing | tt_1v8_25 | 2 x 30 ns | 15 | 15 |
| detector | 3 | 5 x 252 ns (300 to 700 mV) + 1 x 552 ns (kickback step) | 50 to 53 | 154 |
| comparator | ss_1v7_m40 | 2 x (12 x 60 ns bisection + 1 x 200 ns) | 20 | 20 |
| buf | 3 | 1 x 30 ns | 0 to 1 | 1 |
| settle | 3 | 6 x 50 ns (references) + 1 x 660 ns (steps) | 224 to 228 | 680 |
| function | 3 | 1 x 702 ns, trim logic in the loop (d_cosim) | 313 to 317 | 945 |
| hold | 3 | 1 x 700 ns search + 2 x 300 ns held | 555 to 567 | 1681 |
| faults (det_replica: the detector bench on the patched copy) | 3 | as detector | 52 for the check, corners side by side | about 150 |

Totals of that run: spec check 841 s and faults check 52 s of wall time; `make test`
902 s (the Verilator library and the logic tests take about 10 s); the whole `.ci/run`
15:04 wall, 4099 CPU-s (455% of one core), at most 0.9 GB resident.

On 2 cores: the spec benches hold about 3960 single-thread CPU-s and the faults check
about 150; two runs at a time that is about 34 minutes, about 35 with the build and the
logic tests (an estimate from these figures; no 2-core run was made). The longest single run, hold at one corner (9.4 minutes), sets the floor with
any number of cores. The 120-minute limit is not near.
