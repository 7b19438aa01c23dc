include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "trim"
command = "benches/trim"

[[bench]]
name = "model_check"
command = "benches/model_check"

[[bench]]
name = "phase_noise"
command = "benches/phase_noise"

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

[[spec]]
name = "model_err_pick"
figure = "trim.model_err_mv"
max = 12.5
unit = "mV"
about = "Model error at the picked code"

[[spec]]
name = "channel"
figure = "trim.channel_mv"
min = 450
max = 550
unit = "mV"
about = "Peak at the channels"

[[spec]]
name = "channel_fused"
figure = "trim.channel_fused_mv"
min = 450
max = 550
unit = "mV"
stretch = true
about = "Peak at the channels, searched code alone"

[[spec]]
name = "pn_1mhz"
figure = "phase_noise.pn_1mhz_dbc"
max = -110
unit = "dBc/Hz"
corners = ["tt_1v8_25"]
about = "Phase noise at 1 MHz"

[[spec]]
name = "tune_cover_hi"
figure = "tune.cover_hi_ghz"
min = 2.495
unit = "GHz"
about = "Band 0 at 0.4 V"

[[spec]]
name = "tune_cover_lo"
figure = "tune.cover_lo_ghz"
max = 2.390
unit = "GHz"
about = "Band 15 at 1.3 V"

[[spec]]
name = "tune_overlap"
figure = "tune.overlap_pct"
min = 30
unit = "%"
about = "Least band overlap"

[[spec]]
name = "tune_carry"
figure = "tune.carry_overlap_pct"
min = 30
unit = "%"
about = "Overlap of bands 7 and 8"

[[spec]]
name = "kvco_min"
figure = "tune.kvco_min_mhz_v"
min = 15
unit = "MHz/V"
about = "Least K_VCO"

[[spec]]
name = "kvco_max"
figure = "tune.kvco_max_mhz_v"
max = 80
unit = "MHz/V"
about = "Largest K_VCO"

[[spec]]
name = "kvco_ratio"
figure = "tune.kvco_ratio"
max = 3
unit = "-"
about = "K_VCO ratio"

[[spec]]
name = "q_bank"
figure = "tune.q_bank"
min = 40
unit = "-"
about = "Bank Q"
