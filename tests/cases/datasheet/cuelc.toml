include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "trim"
command = "benches/trim"

[[bench]]
name = "model_check"
command = "benches/model_check"

[[spec]]
name = "cmp_tdec"
figure = "comparator.tdec_ns"
max = 2
unit = "ns"
corners = ["ss_1v7_m40"]
about = "Decision time at slow and cold"

[[spec]]
name = "buf_swing"
figure = "buf.swing_mv"
min = 400
unit = "mV"
about = "Buffer swing"

[[spec]]
name = "settle"
figure = "settle.settle_mv"
max = 3
unit = "mV"
about = "Settling after a code step"

[[spec]]
name = "amp_hold"
figure = "hold.amp_mv"
min = 450
max = 550
unit = "mV"
about = "Peak with the code held"

[[spec]]
name = "trip"
figure = "trip.trip_mv"
min = 481.5
max = 535.5
unit = "mV"
samples = 2
corners = ["tt_1v8_25", "ss_1v7_m40", "ff_1v9_105"]
about = "Trip under mismatch"

[[spec]]
name = "cmp_offset"
figure = "comparator.offset_mv"
min = -2.5
max = 2.5
unit = "mV"
samples = 2
corners = ["tt_1v8_25", "ss_1v7_m40", "ff_1v9_105"]
about = "Comparator offset under mismatch"

[[spec]]
name = "cmp_noise"
figure = "cmp_noise.cmp_noise_mv"
max = 0.3
unit = "mV"
stretch = true
about = "Comparator noise"
