cuelc trip bench: tank differential peak at which the comparator's decision flips
.include lib/clk.spice
.include lib/detref.spice

.csparam vdd_c={vdd}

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
* clk rise 50 ns after a decision (150, 250 ... 850 ns) and judged 50 ns later. The first
* decision is at 150 ns, so the detector starts from its settled state.
* amp = 508.5 mV + the integral on acc; each window adds +step (cmp = 0) or -step (cmp = 1).
Vstep stepw 0 pwl(0 0
+ 200.1n 0 200.2n 64m 201.1n 64m 201.2n 0
+ 300.1n 0 300.2n 32m 301.1n 32m 301.2n 0
+ 400.1n 0 400.2n 16m 401.1n 16m 401.2n 0
+ 500.1n 0 500.2n 8m 501.1n 8m 501.2n 0
+ 600.1n 0 600.2n 4m 601.1n 4m 601.2n 0
+ 700.1n 0 700.2n 2m 701.1n 2m 701.2n 0
+ 800.1n 0 800.2n 1m 801.1n 1m 801.2n 0
+ 900.1n 0 900.2n 0.5m 901.1n 0.5m 901.2n 0)
Bacc 0 acc I = v(stepw) * 1e9 * (v(cmp) > v(vdd) / 2 ? -1 : 1)
Cacc acc 0 1
Racc acc 0 1e15
Bamp amp 0 V = 0.5085 + v(acc)

* DETECTOR AND COMPARATOR
Xidet idet vdd detref_idet
Xvbd vbd 0 detref_vbd
Xvthr vthr 0 detref_vthr
Xdet tp tn vbd vthr idet det rep thr vdd 0 cuelc_det

Xclk clk 0 clk10m
Xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xcmp det thr clkb cmp vdd 0 cuelc_cmp
* next stage: the logic's input
Cload_cmp cmp 0 5f

.control
setcs sourcepath = ( $ROOT/benches/lib )
save v(amp) v(cmp) v(det) v(thr) v(clkb) v(tp) v(tn)
* A 10 ps step leaves det 0.9 mV low at the comparator, 3 mV of trip at the tank; 5 ps is
* within 0.1 mV of 2.5 ps, and the trim's own runs use it.
tran 5p 960n 0 5p
let vd = v(tp) - v(tn)

* DECISIONS
* Each decision is read 8 ns after its evaluation, with the tank's differential peak over
* the 10 ns before it. The detector's load takes about 1.3% off the drive's peak, and the
* trim judges the peak itself, so the trip is found on the peak; the drive's is printed.
let damp = vector(9)
let dpeak = vector(9)
let dcmp = vector(9)
let vh = vdd_c / 2
let k = 0
while k < 9
  let tk = 158n + k * 100n
  let tp1 = 140n + k * 100n
  let tp2 = 149.9n + k * 100n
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
