kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v8_25"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_1v7_m40"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "ff_1v9_105"
process = "ff"
vdd = 1.9
temp = 105

[[spec]]
name = "freq"
figure = "freq.f_ghz"
min = 2.2
max = 2.7
unit = "GHz"
about = "Frequency at every code"

[[spec]]
name = "startup"
figure = "startup.t90_ns"
max = 100
unit = "ns"
corners = ["ss_1v7_m40"]
about = "Start-up at slow and cold"

[[spec]]
name = "amp_trim"
figure = "trim.amp_mv"
min = 450
max = 550
unit = "mV"
about = "Peak after trim"

[[spec]]
name = "amp_trim_mc"
figure = "trim.amp_mv"
min = 450
max = 550
unit = "mV"
samples = 2
corners = ["tt_1v8_25", "ss_1v7_m40", "ff_1v9_105"]
about = "Peak after trim under mismatch"

[[spec]]
name = "amp_mid"
figure = "freq.amp_mid_mv"
unit = "mV"
stretch = true
about = "Peak at code 16"

[[spec]]
name = "det_err"
figure = "detector.err_mv"
max = 25
unit = "mV"
about = "Detector reading error"

[[spec]]
name = "pushing"
figure = "pushing.mhz_per_v"
max = 50
unit = "MHz/V"
corners = ["tt_1v8_25"]
about = "Pushing at typical"

[[spec]]
name = "power"
figure = "function.power_mw"
max = 16
unit = "mW"
corners = ["tt_1v8_25"]
about = "Power at typical"

[[spec]]
name = "model_err"
figure = "model_check.err_pct"
max = 5
unit = "%"
corners = ["tt_1v8_25"]
about = "Model against transistors"

[[spec]]
name = "function"
figure = "function.amp_mv"
min = 450
max = 550
unit = "mV"
about = "Peak after the search in the loop"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt_1v8_25"]
about = "Logic bench failures"
