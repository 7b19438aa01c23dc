cuelc settle: amplitude settling after each code step of the trim search
.include lib/iref.spice
.include lib/kick.spice

* RUN MODE
* seq = 0 holds code ref (a reference run), seq = 1 runs the step sequence
.param seq=0
.param ref=0
.param rb4={floor(ref/16) - 2*floor(ref/32)} rb3={floor(ref/8) - 2*floor(ref/16)}
.param rb2={floor(ref/4) - 2*floor(ref/8)} rb1={floor(ref/2) - 2*floor(ref/4)}
.param rb0={ref - 2*floor(ref/2)}
* .ic for a reference run only
.param a_ic={0.30 + 0.018*ref}
.param v_ic={(1 - seq)*a_ic/12}
* source edges, 0 to 100%
.param tr=100p

* CORE ON THE COIL
Vsup vdd 0 {vdd}
Vct vdd ct 0
Xcoil tp tn ct cuelc_coil
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xiref iref vdd cuelc_iref
* en high in a reference run, rising at 2 ns in the step run
Ven ena 0 pwl(0 {(1 - seq)*vdd} 2n {(1 - seq)*vdd} {2n + tr} {vdd})
Xen ena en vdd 0 cuelc_drv
* codes 0, 16, 8, 12, 14, 13, 12, one each 100 ns from 100 ns: a search at typical with
* the bank in, where it ends near code 13
Vb4 b4a 0 pwl(0 {(1 - seq)*rb4*vdd} 100n {(1 - seq)*rb4*vdd} {100n + tr} {(1 - seq)*rb4*vdd + seq*vdd}
+ 200n {(1 - seq)*rb4*vdd + seq*vdd} {200n + tr} {(1 - seq)*rb4*vdd})
Vb3 b3a 0 pwl(0 {(1 - seq)*rb3*vdd} 200n {(1 - seq)*rb3*vdd} {200n + tr} {(1 - seq)*rb3*vdd + seq*vdd})
Vb2 b2a 0 pwl(0 {(1 - seq)*rb2*vdd} 300n {(1 - seq)*rb2*vdd} {300n + tr} {(1 - seq)*rb2*vdd + seq*vdd})
Vb1 b1a 0 pwl(0 {(1 - seq)*rb1*vdd} 400n {(1 - seq)*rb1*vdd} {400n + tr} {(1 - seq)*rb1*vdd + seq*vdd}
+ 500n {(1 - seq)*rb1*vdd + seq*vdd} {500n + tr} {(1 - seq)*rb1*vdd})
Vb0 b0a 0 pwl(0 {(1 - seq)*rb0*vdd} 500n {(1 - seq)*rb0*vdd} {500n + tr} {(1 - seq)*rb0*vdd + seq*vdd}
+ 600n {(1 - seq)*rb0*vdd + seq*vdd} {600n + tr} {(1 - seq)*rb0*vdd})
Xb4 b4a b4 vdd 0 cuelc_drv
Xb3 b3a b3 vdd 0 cuelc_drv
Xb2 b2a b2 vdd 0 cuelc_drv
Xb1 b1a b1 vdd 0 cuelc_drv
Xb0 b0a b0 vdd 0 cuelc_drv
Xkick tp tn cuelc_kick
* detector and buffer inputs
Cl_tp tp 0 93f
Cl_tn tn 0 93f
.include lib/tuning.spice

.ic v(tp)={vdd + v_ic/2} v(tn)={vdd - v_ic/2}

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )

* BAND FOR 2.45 GHZ AT VTUNE 0.85 V
band_pick vband 2.45e9
alterparam band = $&band_pick_band
save v(tp) v(tn) v(iref)
let codes = vector(7)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 8
let codes[3] = 12
let codes[4] = 14
let codes[5] = 13
let codes[6] = 12
let aref = vector(7)
let failures = 0

* REFERENCE RUNS
* one a distinct code, 12 run once and used twice
let k = 0
while k < 6
  let c = codes[k]
  alterparam seq = 0
  alterparam ref = $&c
  reset
  tran 5p 50n 0 5p
  let vd = v(tp) - v(tn)
  osc_settled vd 46n 48n 48n 50n 0.1 0.005

  * the first run's offset from the .ac may move the band once; it runs again
  if k = 0 & band_ran < 0
    osc_freq vd 30n 40
    if osc_hz > 0
      band_offset 2.45e9 $&osc_hz
      if band_moved
        echo "band moved from $&band_ran to $&band_pick_band: the first reference runs again"
        alterparam band = $&band_pick_band
        destroy all
        continue
      end
    end
  end
  let amp1 = osc_amp_first
  let amp2 = osc_amp_last
  let drift = osc_drift
  if osc_settled = 0
    echo "Error: reference code $&c not started and settled: peak $&amp1 V then $&amp2 V"
    let failures = failures + 1
  else
    let aref[k] = amp2
    let am = amp2*1000
    echo "reference code $&c: peak $&am mV, settled to $&drift"
  end
  destroy all
  let k = k + 1
end
let aref[6] = aref[3]

* STEP RUN
alterparam seq = 1
alterparam ref = 0
reset
tran 5p 660n 0 5p
let vd = v(tp) - v(tn)

* started at code 0 before the first step
osc_peak vd 48n 50n
let ae1 = osc_amp
osc_peak vd 97n 99n
let ae2 = osc_amp
if ae1 < 0 | ae2 < 0.1
  echo "Error: the oscillator did not start after enable (peak $&ae2 V at 97-99 ns)"
  let failures = failures + 1
else
  let am1 = ae1*1000
  let am2 = ae2*1000
  let ar = aref[0]*1000
  echo "enable at code 0: peak $&am1 mV at 48-50 ns, $&am2 mV at 97-99 ns, reference $&ar mV"
end

* peak 50 ns after each step against the code's reference
let step_mv = vector(6)
let final_mv = vector(6)
let k = 1
while k < 7
  let ts = 100n*k
  let t1 = ts + 49n
  let t2 = ts + 51n
  let t3 = ts + 97n
  let t4 = ts + 99n
  osc_peak vd $&t1 $&t2
  let a50 = osc_amp*1000
  let a97 = 1
  if k < 6
    osc_peak vd $&t3 $&t4
    let a97 = osc_amp*1000
  end
  let af = aref[k]*1000
  let cprev = codes[k - 1]
  let cnow = codes[k]
  let step_mv[k - 1] = a50
  let final_mv[k - 1] = af
  if a50 < 0 | a97 < 0 | aref[k] < 0.1
    echo "Error: step $&cprev to $&cnow: a measure found nothing"
    let failures = failures + 1
    let step_mv[k - 1] = -1
  else
    let err = abs(a50 - af)
    if k < 6
      echo "step $&cprev to $&cnow: peak $&a50 mV at 50 ns, $&a97 mV at 98 ns, final $&af mV, error $&err mV"
    else
      echo "step $&cprev to $&cnow: peak $&a50 mV at 50 ns, final $&af mV, error $&err mV"
    end
  end
  let k = k + 1
end

osc_worst step_mv final_mv
if failures > 0 | osc_worst < 0
  echo "Error: $&failures runs or steps failed"
else
  echo "settle_mv = $&osc_worst"
end
echo "band = $&band_pick_band"
.endc
.end
