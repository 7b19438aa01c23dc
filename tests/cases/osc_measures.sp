cuelc bench measurements: known answers through the control scripts in benches/lib

* IDEAL DIFFERENTIAL SINE
* 437 mV differential peak at 2.45 GHz, centred at 1.8 V
Vtp tp 0 sin(1.8 0.2185 2.45g)
Vtn tn 0 sin(1.8 -0.2185 2.45g)
Rtp tp 0 1k
Rtn tn 0 1k

* PUSHING PAIR
Vfa fa 0 sin(0 0.3 2.45g)
Vfb fb 0 sin(0 0.3 2.455g)
Rfa fa 0 1k
Rfb fb 0 1k

* SETTLING CASES
* growing by 5e7/s (22% over 4 ns), and a steady 50 mV one below the started level
Vgrow grow 0 sin(0 0.2 2.45g 0 -5e7)
Vsmall small 0 sin(0 0.05 2.45g)
Vflat flat 0 0
Rgrow grow 0 1k
Rsmall small 0 1k
Rflat flat 0 1k

* START-UP
* enable crosses 0.9 V at 2.05 ns; the sines start at 10 ns, one rising and one falling
Ven en 0 pulse(0 1.8 2n 100p 100p 1 2)
Vup up 0 sin(0 0.4 2.45g 10n)
Vdown down 0 sin(0 -0.4 2.45g 10n)
Ren en 0 1k
Rup up 0 1k
Rdown down 0 1k

* CODE BITS
* code 22 (10110) until 10 ns, then 9 (01001); one line held at mid-level
Vb4 b4 0 pwl(0 1.8 10n 1.8 10.1n 0)
Vb3 b3 0 pwl(0 0 10n 0 10.1n 1.8)
Vb2 b2 0 pwl(0 1.8 10n 1.8 10.1n 0)
Vb1 b1 0 pwl(0 1.8 10n 1.8 10.1n 0)
Vb0 b0 0 pwl(0 0 10n 0 10.1n 1.8)
Vmid mid 0 0.9
Rb4 b4 0 1k
Rb3 b3 0 1k
Rb2 b2 0 1k
Rb1 b1 0 1k
Rb0 b0 0 1k
Rmid mid 0 1k

.control
set numdgt = 10
set sourcepath = ( benches/lib tests/cases )
let check_passes = 0
let check_failures = 0
tran 1p 20n 0 1p
let vd = v(tp) - v(tn)
let single = v(tp)
let fa = v(fa)
let fb = v(fb)
let grow = v(grow)
let small = v(small)
let flat = v(flat)
let up = v(up)
let down = v(down)

* PEAK
let osc_amp = -555
osc_peak vd 5n 9n
bench_check peak osc_amp 0.437 0.437e-3
let osc_amp = -555
osc_peak single 5n 9n
bench_check peak_not_differential osc_amp -1 0
let osc_amp = -555
osc_peak vd 5n 9n
osc_peak missing 5n 9n
bench_check peak_missing osc_amp -1 0

* FREQUENCY
let osc_hz = -555
osc_freq vd 5n 10
bench_check freq osc_hz 2.45e9 2.45e5
let osc_hz = -555
osc_freq fb 2n 30
bench_check freq_second osc_hz 2.455e9 2.455e5
let osc_hz = -555
osc_freq flat 5n 10
bench_check freq_flat osc_hz -1 0
let osc_hz = -555
osc_freq single 5n 10
bench_check freq_not_differential osc_hz -1 0
let osc_hz = -555
osc_freq vd 5n 10
osc_freq missing 5n 10
bench_check freq_missing osc_hz -1 0

* STARTED AND SETTLED
let osc_settled = -555
osc_settled vd 10n 14n 14n 18n 0.1 0.02
bench_check settled_steady osc_settled 1 0
bench_check settled_steady_peak osc_amp_last 0.437 0.437e-3
bench_check settled_steady_drift osc_drift 0 1e-3
let osc_settled = -555
osc_settled grow 10n 14n 14n 18n 0.1 0.02
bench_check settled_growing osc_settled 0 0
let osc_settled = -555
osc_settled small 10n 14n 14n 18n 0.1 0.02
bench_check settled_small osc_settled 0 0
let osc_settled = -555
osc_settled missing 10n 14n 14n 18n 0.1 0.02
bench_check settled_missing osc_settled 0 0

* TIME TO 90%
* first crossing of 90% asin(0.9)/(2 pi f) = 72.74 ps after 10 ns, enable at 2.05 ns
let t90 = 10e-9 + atan(0.9/sqrt(1 - 0.81))/(2*pi*2.45e9) - 2.05e-9
let osc_t90_s = -555
osc_t90 up v(en) 0.9 0.4
bench_check t90_rising_first osc_t90_s t90 1e-12
let osc_t90_s = -555
osc_t90 down v(en) 0.9 0.4
bench_check t90_falling_first osc_t90_s t90 1e-12
let osc_t90_s = -555
osc_t90 up v(en) 0.9 0.5
bench_check t90_never_reached osc_t90_s -1 0
let osc_t90_s = -555
osc_t90 up v(missing) 0.9 0.4
bench_check t90_no_enable osc_t90_s -1 0

* WORST RESIDUAL
let reference = vector(2)*0 + 0.5
let measured = vector(2)
let measured[0] = 0.47
let measured[1] = 0.51
let osc_worst = -555
osc_worst measured reference
bench_check worst_first osc_worst 0.03 1e-9
bench_check worst_first_index osc_worst_index 0 0
let measured[0] = 0.51
let measured[1] = 0.47
let osc_worst = -555
osc_worst measured reference
bench_check worst_second osc_worst 0.03 1e-9
bench_check worst_second_index osc_worst_index 1 0
let measured[0] = 0.53
let measured[1] = 0.49
let osc_worst = -555
osc_worst measured reference
bench_check worst_positive osc_worst 0.03 1e-9
let measured[0] = -1
let osc_worst = -555
osc_worst measured reference
bench_check worst_failed_entry osc_worst -1 0
let shorter = vector(1)*0 + 0.5
let osc_worst = -555
osc_worst shorter reference
bench_check worst_lengths osc_worst -1 0

* PUSHING
osc_freq fa 2n 40
let f_low = osc_hz
osc_freq fb 2n 40
let f_high = osc_hz
let osc_mhz_per_v = -555
osc_pushing f_low f_high 1.75 1.85
bench_check pushing osc_mhz_per_v 50 0.05
let osc_mhz_per_v = -555
osc_pushing f_high f_low 1.75 1.85
bench_check pushing_falling osc_mhz_per_v 50 0.05
let osc_mhz_per_v = -555
osc_pushing f_low f_high 1.85 1.75
bench_check pushing_supplies_reversed osc_mhz_per_v -1 0
let failed = -1
let osc_mhz_per_v = -555
osc_pushing failed f_high 1.75 1.85
bench_check pushing_failed_run osc_mhz_per_v -1 0

* CODE
let trim_code_value = -555
trim_code 5n 0.9 b4 b3 b2 b1 b0
bench_check code_first trim_code_value 22 0
bench_check code_first_msb trim_code_bits[0] 1 0
bench_check code_first_lsb trim_code_bits[4] 0 0
let trim_code_value = -555
trim_code 15n 0.9 b4 b3 b2 b1 b0
bench_check code_second trim_code_value 9 0
let trim_code_value = -555
trim_code 5n 0.9 b4 b3 mid b1 b0
bench_check code_unclear trim_code_value -1 0
let trim_code_value = -555
trim_code 5n 0.9 b4 b3 b2 b1 missing
bench_check code_missing trim_code_value -1 0

* VERDICT
let checks = check_passes + check_failures
echo "checks = $&checks"
if check_failures = 0 & checks = 35
  echo "osc_measures: PASS"
else
  echo "osc_measures: FAIL"
end
.endc
.end
