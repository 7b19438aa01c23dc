cuelc tune measurements: known answers through the control scripts in benches/lib

* IDEAL TANK
* 2 nH across tp and tn with 2 pF, 40 fF a band and 60 fF at vtune 1: f = 1/(2 pi sqrt(L C))
.param band=0 vt=0 a_ic=0.5
.param ct={2p + band*40f + vt*60f}
Iac tn tp dc 0 ac 1
Ltank tp tn 2n
Ctank tp tn {ct}
Rtank tp tn 1k
Vtn tn 0 0

* RUNNING TANK
* 2.5 GHz less 25 MHz a band and 40 MHz a volt of vtune, 500 mV differential; it grows by
* 2e8/s per volt of a_ic above 0.5 V (20% over 1 ns at a_ic = 1.5)
Vrp rp 0 sin(0 0.25 {2.5g - band*25meg - vt*40meg} 0 {-2e8*(a_ic - 0.5)})
Rrp rp 0 1k
Vrn rn 0 0

* BAND SOURCES
* named as in the tune bench, for tune_band
.subckt level x
Vsrc x 0 0
.ends level
Xk0 k0 level
Xk1 k1 level
Xk2 k2 level
Xk3 k3 level
Rk0 k0 0 1k
Rk1 k1 0 1k
Rk2 k2 0 1k
Rk3 k3 0 1k

.control
set numdgt = 10
set sourcepath = ( benches/lib tests/cases )
let check_passes = 0
let check_failures = 0
let failures = 0
let ac_runs = 0

* RESONANCE
let f_zero = 1/(2*pi*sqrt(2n*2p))
alterparam band = 0
alterparam vt = 0
reset
let tune_f0 = -555
tune_ac tp tn
let tol = 1e-4*f_zero
bench_check zero tune_f0 f_zero tol
destroy all
let f_seventh = 1/(2*pi*sqrt(2n*(2p + 7*40f + 60f)))
alterparam band = 7
alterparam vt = 1
reset
let tune_f0 = -555
tune_ac tp tn
let tol = 1e-4*f_seventh
bench_check zero_seventh tune_f0 f_seventh tol
destroy all
alterparam band = 100
alterparam vt = 0
reset
let tune_f0 = -555
tune_ac tp tn
bench_check zero_none tune_f0 -1 0
bench_check zero_none_counted failures 1 0
destroy all
let failures = 0

* BAND MAP
* bands 0 to 3 of the ideal tank: overlaps 32.84, 32.85 and 32.86% of the wider span
let map_hi = vector(4)
let map_lo = vector(4)
let b = 0
while b < 4
  alterparam band = $&b
  alterparam vt = 0
  reset
  tune_ac tp tn
  let map_hi[b] = tune_f0
  destroy all
  alterparam vt = 1
  reset
  tune_ac tp tn
  let map_lo[b] = tune_f0
  destroy all
  let b = b + 1
end
let tune_overlap_pct = -555
tune_overlap map_hi map_lo
bench_check map_overlap tune_overlap_pct 32.843 0.3
bench_check map_valid tune_overlap_valid 1 0

* OVERLAP, LEAST PAIR
* spans 30, 40, 35 MHz: pairs 25% and 62.5%
let high = vector(3)
let low = vector(3)
let high[0] = 2.500e9
let high[1] = 2.480e9
let high[2] = 2.465e9
let low[0] = 2.470e9
let low[1] = 2.440e9
let low[2] = 2.430e9
let tune_overlap_pct = -555
tune_overlap high low
bench_check overlap_first tune_overlap_pct 25 1e-6
bench_check overlap_first_pair tune_overlap_pair 0 0
* spans 35, 30, 30 MHz: pairs 28.57% and 16.67%
let high[1] = 2.475e9
let high[2] = 2.450e9
let low[0] = 2.465e9
let low[1] = 2.445e9
let low[2] = 2.420e9
let tune_overlap_pct = -555
tune_overlap high low
let want = 100/6
bench_check overlap_last tune_overlap_pct want 1e-6
bench_check overlap_last_pair tune_overlap_pair 1 0
* a gap of 10 MHz on spans of 30 MHz
let gap_high = vector(2)
let gap_low = vector(2)
let gap_high[0] = 2.50e9
let gap_high[1] = 2.46e9
let gap_low[0] = 2.47e9
let gap_low[1] = 2.43e9
let tune_overlap_pct = -555
tune_overlap gap_high gap_low
let want = -100/3
bench_check overlap_gap tune_overlap_pct want 1e-6
* a band whose ends are swapped, and a failed entry
let gap_low[1] = 2.47e9
tune_overlap gap_high gap_low
bench_check overlap_swapped_ends tune_overlap_valid 0 0
let gap_low[1] = -1
tune_overlap gap_high gap_low
bench_check overlap_failed_entry tune_overlap_valid 0 0
let short_low = vector(1)
tune_overlap gap_high short_low
bench_check overlap_lengths tune_overlap_valid 0 0

* NEAREST BAND
let fm = vector(4)
let fm[0] = 2.500e9
let fm[1] = 2.462e9
let fm[2] = 2.441e9
let fm[3] = 2.400e9
let tune_pick = -555
tune_pick fm 2.45e9
bench_check pick tune_pick 2 0
let fr = vector(4)
let fr[0] = 2.400e9
let fr[1] = 2.441e9
let fr[2] = 2.462e9
let fr[3] = 2.500e9
let tune_pick = -555
tune_pick fr 2.45e9
bench_check pick_reversed tune_pick 1 0
let fr[3] = -1
let tune_pick = -555
tune_pick fr 2.45e9
bench_check pick_failed_entry tune_pick -1 0

* K_VCO
* steps of 0.15 V: 66.67, 80, 53.33 MHz/V, then 53.33, 80, 66.67 MHz/V
let stair = vector(4)
let stair[0] = 2.470e9
let stair[1] = 2.460e9
let stair[2] = 2.448e9
let stair[3] = 2.440e9
let want = 160/3
let tune_kvco_min = -555
tune_kvco stair 0.15
bench_check kvco_min_last tune_kvco_min want 1e-6
bench_check kvco_max tune_kvco_max 80 1e-6
bench_check kvco_ratio tune_kvco_ratio 1.5 1e-9
let stair[1] = 2.462e9
let stair[2] = 2.450e9
let tune_kvco_min = -555
tune_kvco stair 0.15
bench_check kvco_min_first tune_kvco_min want 1e-6
bench_check kvco_max_middle tune_kvco_max 80 1e-6
* rising with vtune
let rising = vector(3)
let rising[0] = 2.440e9
let rising[1] = 2.452e9
let rising[2] = 2.460e9
let tune_kvco_max = -555
tune_kvco rising 0.15
bench_check kvco_rising tune_kvco_max 80 1e-6
let rising[2] = 2.445e9
tune_kvco rising 0.15
bench_check kvco_not_monotonic tune_kvco_ratio -1 0
let rising[2] = -1
tune_kvco rising 0.15
bench_check kvco_failed_entry tune_kvco_ratio -1 0

* BAND CODE
* 11 is 1011: k3, k1 and k0 at the supply
tune_band 11 1.8
op
bench_check band_k0 v(k0) 1.8 1e-9
bench_check band_k1 v(k1) 1.8 1e-9
bench_check band_k2 v(k2) 0 1e-9
bench_check band_k3 v(k3) 1.8 1e-9
destroy all

* ONE RUN
alterparam band = 0
alterparam vt = 0
reset
let tr_runs = 0
let tr_band = 3
let tr_vt = 0.5
let tr_aic = 0.5
let tr_f = -555
tune_run rp rn
bench_check run_freq tr_f 2.405e9 2.405e5
bench_check run_peak tr_aic 0.25 0.25e-3
bench_check run_count tr_runs 1 0
let tr_aic = 1.5
let tr_f = -555
tune_run rp rn
bench_check run_growing tr_f -1 0

* VERDICT
let checks = check_passes + check_failures
echo "checks = $&checks"
if check_failures = 0 & checks = 33
  echo "tune_measures: PASS"
else
  echo "tune_measures: FAIL"
end
.endc
.end
