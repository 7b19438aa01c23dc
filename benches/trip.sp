cuelc trip bench: tank differential peak at which the comparator's decision flips
.include lib/detref.spice

.csparam vdd_c={vdd}
.param det_ic=0.84

Vdd vdd 0 {vdd}

* TANK
* As lib/tankdrv.spice, with the drive's peak (volts, differential) taken from node amp.
Bdrive tn tp I = v(amp) / 360 * sin(2 * pi * 2.45g * time)
Rtp tp vdd 180
Rtn tn vdd 180
Ltp tp vdd 1n
Ltn tn vdd 1n
Ctank tp tn 2.11p

* SEARCH OF THE DRIVE
* A successive approximation on the drive, timed as the trim search: each step is made at the
* clk rise 50 ns after a decision (110, 210 ... 610 ns) and judged 50 ns later.
* amp = 515 mV + the integral on acc; each window adds +step (cmp = 0) or -step (cmp = 1).
* Seven decisions reach 483.5 to 546.5 mV of drive at 0.5 mV, about 477 to 539 mV of loaded
* peak, which is the row's window with about 4 mV to spare at each end. A trip outside that
* range is never bracketed, and det_trip then prints an error in place of trip_mv.
Vstep stepw 0 pwl(0 0
+ 160.1n 0 160.2n 16m 161.1n 16m 161.2n 0
+ 260.1n 0 260.2n 8m 261.1n 8m 261.2n 0
+ 360.1n 0 360.2n 4m 361.1n 4m 361.2n 0
+ 460.1n 0 460.2n 2m 461.1n 2m 461.2n 0
+ 560.1n 0 560.2n 1m 561.1n 1m 561.2n 0
+ 660.1n 0 660.2n 0.5m 661.1n 0.5m 661.2n 0)
Bacc 0 acc I = v(stepw) * 1e9 * (v(cmp) > v(vdd) / 2 ? -1 : 1)
Cacc acc 0 1
Racc acc 0 1e15
Bamp amp 0 V = 0.515 + v(acc)

* DETECTOR AND COMPARATOR
Xidet idet vdd detref_idet
Xvbd vbd 0 detref_vbd
Xvthr vthr 0 detref_vthr
Xdet tp tn vbd vthr idet det rep thr vdd 0 cuelc_det

* As lib/clk.spice with the first fall at 10 ns, which keeps every clock edge at the drive's
* phase. That first evaluation is not judged. Until the comparator has kicked det once, det
* sits 0.6 to 0.9 mV away from its clocked level (tt and ss), and 100 ns later it is within
* 0.013 mV of it.
Vclk clk_s 0 pulse({vdd} 0 10n 100p 100p 49.9n 100n)
Rclk clk_s clk 50
Xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xcmp det thr clkb cmp vdd 0 cuelc_cmp
* next stage: the logic's input
Cload_cmp cmp 0 5f

* START
* det starts at thr's operating point, which it meets at the trip, so it has settled before
* the first evaluation. Started from its own operating point, det was 0.03 to 0.07 mV off at
* the first decision.
.ic v(det)={det_ic}

.control
setcs sourcepath = ( $ROOT/benches/lib )
op
let thr_op = v(thr)
alterparam det_ic = $&thr_op
reset
save v(amp) v(cmp) v(det) v(thr) v(clkb) v(tp) v(tn)
* A 10 ps step leaves det 0.9 mV low at the comparator, 3 mV of trip at the tank; 5 ps is
* within 0.1 mV of 2.5 ps, and the trim's own runs use it.
tran 5p 720n 0 5p
let vd = v(tp) - v(tn)

* DECISIONS
* Each decision is read 8 ns after its evaluation, with the tank's differential peak over
* the 10 ns before it. The detector's load takes about 1.3% off the drive's peak, and the
* trim judges the peak itself, so the trip is found on the peak; the drive's is printed.
let damp = vector(7)
let dpeak = vector(7)
let dcmp = vector(7)
let vh = vdd_c / 2
let k = 0
while k < 7
  let tk = 118n + k * 100n
  let tp1 = 100n + k * 100n
  let tp2 = 109.9n + k * 100n
  let qa = -99
  let qc = -99
  meas tran qa find v(amp) at=$&tk
  meas tran qc find v(cmp) at=$&tk
  osc_peak vd $&tp1 $&tp2
  if qa = -99
    echo "Error: no drive at decision $&k"
  end
  if qc = -99
    echo "Error: no comparator output at decision $&k"
  end
  if osc_amp < 0.1
    echo "Error: no tank peak before decision $&k"
  end
  let damp[k] = qa
  let dpeak[k] = osc_amp
  let dcmp[k] = qc gt vh
  let k = k + 1
end
det_trip damp dcmp
if det_trip_ok = 1
  echo "trip_drive_mv = $&det_trip_mv"
end
det_trip dpeak dcmp
if det_trip_ok = 1
  echo "trip_mv = $&det_trip_mv"
end
.endc
.end
