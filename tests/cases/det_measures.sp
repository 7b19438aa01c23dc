cuelc detector measurements: known answers through det_fit, det_trip and det_load

* LOAD
* 30 fF beside 40 kohm, driven at 2.45 GHz through a current sense; a flat line
Vld ld 0 sin(0 0.25 2.45g)
Vsense ld ldi 0
Cld ldi 0 30f
Rld ldi 0 40k
Vflat fl 0 0
Rflat fl 0 1k

.control
set numdgt = 10
set sourcepath = ( benches/lib tests/cases )
let check_passes = 0
let check_failures = 0
tran 1p 12n 0 1p

* LEVELS
* det - rep = 0.34 a + 9 mV plus a residual with no mean and no slope, so the line is exact
let amps = vector(5)
let amps[0] = 0.3
let amps[1] = 0.4
let amps[2] = 0.5
let amps[3] = 0.6
let amps[4] = 0.7
let resid = vector(5)
let resid[0] = 1m
let resid[1] = -0.5m
let resid[2] = -1m
let resid[3] = -0.5m
let resid[4] = 1m
let levels = 0.34 * amps + 9m + resid

* READING ABOVE, WORST AT THE TOP
let det_gain = -555
let det_err_mv = -555
det_fit amps levels 0.33 8m
bench_check fit_ok det_fit_ok 1 0
bench_check gain det_gain 0.34 1e-9
bench_check offset det_off_mv 9 1e-6
bench_check err_300 det_errs[0] 15.151515 1e-3
bench_check err_700 det_errs[4] 27.272727 1e-3
bench_check worst det_err_mv 27.272727 1e-3
bench_check worst_index det_err_index 4 0
bench_check drift_top det_drift_mv 24.242424 1e-3

* READING BELOW, WORST INSIDE THE RANGE
let det_err_mv = -555
det_fit amps levels 0.35 10m
bench_check err_600_negative det_errs[3] -21.428571 1e-3
bench_check worst_negative det_err_mv 21.428571 1e-3
bench_check worst_negative_index det_err_index 3 0
bench_check drift_negative det_drift_mv 22.857143 1e-3

* WORST AT THE BOTTOM
let det_err_mv = -555
let det_drift_mv = -555
det_fit amps levels 0.35 0
bench_check worst_bottom det_err_mv 20 1e-5
bench_check worst_bottom_index det_err_index 0 0
bench_check drift_bottom det_drift_mv 17.142857 1e-3

* CONSTANTS THAT FIT
det_fit amps levels 0.34 9m
bench_check drift_none det_drift_mv 0 1e-6

* GARBLED LEVELS
let short = vector(4) * 0 + 0.2
det_fit amps short 0.33 8m
bench_check fit_lengths det_fit_ok 0 0
det_fit amps missing 0.33 8m
bench_check fit_missing det_fit_ok 0 0
let failed = levels
let failed[2] = -99
det_fit amps failed 0.33 8m
bench_check fit_unmeasured det_fit_ok 0 0
let flat = vector(5) * 0 + 0.5
det_fit flat levels 0.33 8m
bench_check fit_no_spread det_fit_ok 0 0
det_fit amps levels 0 8m
bench_check fit_zero_gain det_fit_ok 0 0

* SEARCH ABOVE THE START
* a successive approximation from 508.5 mV against a trip at 511.3 mV
let drives = vector(9)
let decisions = vector(9)
let drives[0] = 0.5085
let drives[1] = 0.5725
let drives[2] = 0.5405
let drives[3] = 0.5245
let drives[4] = 0.5165
let drives[5] = 0.5125
let drives[6] = 0.5105
let drives[7] = 0.5115
let drives[8] = 0.5110
let decisions = drives gt 0.5113
let det_trip_mv = -555
det_trip drives decisions
bench_check trip_ok det_trip_ok 1 0
bench_check trip det_trip_mv 511.25 1e-6
bench_check trip_step det_trip_step_mv 0.5 1e-6

* THE SAME DECISIONS IN REVERSE ORDER
let backward = vector(9)
let backdec = vector(9)
let k = 0
while k < 9
  let backward[k] = drives[8 - k]
  let backdec[k] = decisions[8 - k]
  let k = k + 1
end
let det_trip_mv = -555
det_trip backward backdec
bench_check trip_reversed det_trip_mv 511.25 1e-6

* SEARCH BELOW THE START
* from 508.5 mV against a trip at 480.2 mV
let lower = vector(9)
let lower[0] = 0.5085
let lower[1] = 0.4445
let lower[2] = 0.4765
let lower[3] = 0.4925
let lower[4] = 0.4845
let lower[5] = 0.4805
let lower[6] = 0.4785
let lower[7] = 0.4795
let lower[8] = 0.4800
let lowdec = lower gt 0.4802
let det_trip_mv = -555
det_trip lower lowdec
bench_check trip_below det_trip_mv 480.25 1e-6

* THE BENCH'S SEARCH AT THE ENDS OF ITS RANGE
* seven decisions from 515 mV in steps of 16 mV down to 0.5 mV, against a trip just inside
* and one just beyond each end of the range, where no figure may be made
let range_ok = vector(4)
let range_mv = vector(4)
let j = 0
foreach trip 0.4841 0.5464 0.4834 0.5466
  let range_drives = vector(7)
  let range_decisions = vector(7)
  let drive = 0.515
  let step = 16m
  let k = 0
  while k < 7
    let range_drives[k] = drive
    let range_decisions[k] = drive gt $trip
    if range_decisions[k] = 1
      let drive = drive - step
    else
      let drive = drive + step
    end
    let step = step / 2
    let k = k + 1
  end
  let det_trip_mv = -555
  let det_trip_ok = -555
  det_trip range_drives range_decisions
  let range_ok[j] = det_trip_ok
  let range_mv[j] = det_trip_mv
  let j = j + 1
end
bench_check range_bottom_ok range_ok[0] 1 0
bench_check range_bottom range_mv[0] 484.25 1e-6
bench_check range_top_ok range_ok[1] 1 0
bench_check range_top range_mv[1] 546.25 1e-6
bench_check range_below range_ok[2] 0 0
bench_check range_above range_ok[3] 0 0

* GARBLED DECISIONS
let unclear = decisions
let unclear[6] = 0.5
det_trip drives unclear
bench_check trip_unclear det_trip_ok 0 0
let fewer = vector(8)
det_trip drives fewer
bench_check trip_lengths det_trip_ok 0 0
det_trip drives nothing
bench_check trip_missing det_trip_ok 0 0
let allhigh = vector(9) * 0 + 1
det_trip drives allhigh
bench_check trip_one_side det_trip_ok 0 0
let crossed = decisions
let crossed[6] = 1
let crossed[7] = 0
det_trip drives crossed
bench_check trip_crossed det_trip_ok 0 0

* LOAD ON THE TANK
let vload = v(ld)
let iload = i(vsense)
let vnone = v(fl)
let t_end = 2n + 24 / 2.45g
let det_load_ff = -555
det_load vload iload 2n $&t_end 2.45g
bench_check load_ok det_load_ok 1 0
bench_check load_c det_load_ff 30 0.05
bench_check load_r det_load_kohm 40 0.1
det_load vnone iload 2n $&t_end 2.45g
bench_check load_flat det_load_ok 0 0
det_load vload nowhere 2n $&t_end 2.45g
bench_check load_missing det_load_ok 0 0

* VERDICT
let checks = check_passes + check_failures
echo "checks = $&checks"
if check_failures = 0 & checks = 42
  echo "det_measures: PASS"
else
  echo "det_measures: FAIL"
end
.endc
.end
