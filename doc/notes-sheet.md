# Datasheet generator

doc/datasheet.md is written by tools/datasheet.py from one sign-off run folder, by default
build/signoff/cuelc after `signoff run signoff/cuelc.toml`. `make datasheet` runs it, and
stops with a message when that run is missing. The plots go to doc/datasheet/ as PNG files of
640 by 400 pixels at 100 dpi, 20 to 60 kB each on the test run. The datasheet is generated, so it is
not kept in the repository by hand.

## What it reads

The results table is spec/table.md of the run, row for row and cell for cell. signoff writes a
row's `about` text in the Row column, so the generator reads the configuration
(signoff/cuelc.toml and the limits file it includes) to find each row's name and figure. A row
whose text matches no `about`, a changed header or a row of the wrong width stops it.

The key parameters and the plots come from the run logs, spec/BENCH/RUN/run.log. The runs that
must exist for a bench follow from the configuration. A row without `corners` asks for every
corner, and a row with `samples = N` asks for CORNER_sample_1 to CORNER_sample_N at each of its
corners. So trip has sample runs only, and comparator has its nominal ss_1v7_m40 run and the
samples. A figure is taken from a line `name = number`, also where ngspice's measure output
follows the number (`from=`, `to=`, `at=`). The number is printed in the datasheet as the log
wrote it. Any other text after the number, a number that does not parse (nan included), a list
of the wrong length (32 for the per-code figures) or a log line that begins with "Error" stops
the generator. It collects every missing or garbled input of the run, prints each with its file
and figure, and writes nothing.

Typical is tt_1v8_25, nominal and samples alike. Min and max are over every run that the
parameter takes, with the run and, for the per-code figures, the code. They are left empty
where every value comes from the typical corner, and typical is left empty where the bench has
no typical run (startup, the decision time at ss_1v7_m40).

## Views

| benches | view |
|---|---|
| freq, trim, model_check, function, hold, settle, startup, pushing | extracted |
| detector, comparator, trip, cmp_noise, buf | schematic |
| any figure named model_* | model |
| logic | RTL |
| flow | routed |

A bench that is not in this table stops the generator, so that a new bench cannot take a view by
default. signoff's own state for the rows of signoff/cuelc.toml reads "on the schematic" because
the coil and the kit's cells have no layout, and the datasheet prints that state unchanged
beside the view.

## Plots

| file | inputs | view |
|---|---|---|
| amplitude.png | freq.amp_code_mv and trim.model_code_amp_mv at the nominal corners, the model at the codes where model_code_valid is 1 | extracted and model |
| frequency.png | freq.f_ghz and trim.model_code_f_ghz, likewise | extracted and model |
| detector.png | detector.err_300_mv to err_700_mv at the nominal corners, against the det_err limit | schematic |
| trim.png | trim.amp_mv at every corner and sample, against the amp_trim window | extracted |

The layout picture is doc/layout.png, linked from the datasheet. A model_code_valid other than
0 or 1, or a corner at which the model marks no code valid, stops the generator rather than
drawing an empty model curve.

## Known-answer test

`make datasheet-test` (part of `make test`) runs tests/test_datasheet.py on
tests/cases/datasheet/, a run folder of made-up logs with its own configuration (three corners,
two mismatch samples a corner). The values are unequal and placed so that the least and
greatest of each parameter fall at different corners, inside the code range where possible, in
both orders, with negative offsets. The test checks every key-parameter cell, the results cells
of seven rows, the captions, and the size of each PNG. Twenty-one cases of missing, repeated
and garbled inputs must each end with a non-zero exit, a message naming the file or figure, and
no output. Each
deliberate test bug (tests/cases/datasheet_*.patch) is then applied to a copy of the generator,
and the test must fail on that copy. The generator does no arithmetic on a figure, so there is
no factor of 2 to plant in it. The made-up values are distinct enough that a figure read from
the wrong bench, corner or sample shows in the cells.

## Python environment

matplotlib 3.11.2 and the packages that pip pulls in for it are pinned in
tools/datasheet-requirements.txt and installed by `make venv` into build/venv from PyPI, without
pip's cache, so that a clone with an empty HOME can build it. matplotlib's font cache goes to build/mplconfig. The
environment was built from the machine's python3 (3.11.7) and, in a separate folder, from
/usr/bin/python3 (3.13.5), which needs Debian's python3-venv. The known-answer test passed on
both.

## Runs

| command | corner | result |
|---|---|---|
| `signoff sim signoff/cuelc.toml detector --corner tt_1v8_25` (to see the folder that sim leaves) | tt_1v8_25 | det_err 4.92694 mV, schematic |
| tools/datasheet.py on a complete run of signoff/cuelc.toml made before the trim and model_check benches existed | all three | stops, naming trim/tt_1v8_25/run.log and model_check/tt_1v8_25/run.log as missing |
| the same run, results table, key parameters other than trim and model_check, and detector.png | all three | written, with the figures that README.md lists (for example 2.32839 to 2.58132 GHz over the codes, detector error 4.92694 to 21.1235 mV) |
| `make datasheet-test` | - | 26 tests pass, 10 deliberate test bugs caught |

A datasheet from a whole run needs the trim and model_check benches, which are not in
signoff/cuelc.toml yet.
