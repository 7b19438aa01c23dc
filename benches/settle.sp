cuelc settle: amplitude settling after each code step of the trim search
* The trim search changes the code on clk rise and the comparator evaluates 50 ns later
* (10 MHz clock), so the tank peak must be within a small part of an LSB of its final
* value 50 ns after each step. The core on the lumped coil, with the seeded kick, en and
* b4..b0 from bench sources (100 ps edges) through 50 ohm into kit buffers, as the top
* level drives them.
* Run 1..6 (references): each code of the sequence alone, from .ic near its amplitude,
* 50 ns; its final peak is the peak in the last 2 ns (drift checked against the 2 ns
* before). The release from .ic moves the tail's DC, which the mirror gate follows with
* its own time constant (about 25 ns): a 20 ns reference read 0.9 mV high at code 7,
* typical, against a 200 ns run; at 50 ns it is within 0.2 mV.
* Run 7 (steps): en rises at 2 ns with code 0, then the codes a search makes around the
* typical trimmed code, one each 100 ns from 100 ns: 16, 8, 4, 6, 7, 6. The peak in the
* 2 ns window centred 50 ns after each step is held against that code's reference.
* settle_mv is the worst |peak(50 ns) - peak(final)| over the six steps.
.include lib/iref.spice
.include lib/kick.spice

* run mode: seq = 0 holds the code ref (a reference run), seq = 1 runs the step sequence
.param seq=0
.param ref=0
.param rb4={floor(ref/16) - 2*floor(ref/32)} rb3={floor(ref/8) - 2*floor(ref/16)}
.param rb2={floor(ref/4) - 2*floor(ref/8)} rb1={floor(ref/2) - 2*floor(ref/4)}
.param rb0={ref - 2*floor(ref/2)}
* .ic as in the freq bench for a reference run (tp - tn held at a_ic/Q); none for the steps
.param a_ic={0.34 + 0.021*ref}
.param v_ic={(1 - seq)*a_ic/12}
* edge time of the bench sources (0 to 100%); a bit source holds its static level in a
* reference run and the sequence value in the step run
.param tr=100p

Vsup vdd 0 {vdd}
Vct vdd ct 0
Xcoil tp tn ct cuelc_coil
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xiref iref vdd cuelc_iref
* en: high throughout a reference run; rises at 2 ns in the step run
Ven ena 0 pwl(0 {(1 - seq)*vdd} 2n {(1 - seq)*vdd} {2n + tr} {vdd})
Xen ena en vdd 0 cuelc_drv
* sequence 0 (to 100 ns), 16, 8, 4, 6, 7, 6 (from 600 ns): b4 high 100-200 ns, b3 200-300 ns,
* b2 from 300 ns, b1 from 400 ns, b0 500-600 ns
Vb4 b4a 0 pwl(0 {(1 - seq)*rb4*vdd} 100n {(1 - seq)*rb4*vdd} {100n + tr} {(1 - seq)*rb4*vdd + seq*vdd}
+ 200n {(1 - seq)*rb4*vdd + seq*vdd} {200n + tr} {(1 - seq)*rb4*vdd})
Vb3 b3a 0 pwl(0 {(1 - seq)*rb3*vdd} 200n {(1 - seq)*rb3*vdd} {200n + tr} {(1 - seq)*rb3*vdd + seq*vdd}
+ 300n {(1 - seq)*rb3*vdd + seq*vdd} {300n + tr} {(1 - seq)*rb3*vdd})
Vb2 b2a 0 pwl(0 {(1 - seq)*rb2*vdd} 300n {(1 - seq)*rb2*vdd} {300n + tr} {(1 - seq)*rb2*vdd + seq*vdd})
Vb1 b1a 0 pwl(0 {(1 - seq)*rb1*vdd} 400n {(1 - seq)*rb1*vdd} {400n + tr} {(1 - seq)*rb1*vdd + seq*vdd})
Vb0 b0a 0 pwl(0 {(1 - seq)*rb0*vdd} 500n {(1 - seq)*rb0*vdd} {500n + tr} {(1 - seq)*rb0*vdd + seq*vdd}
+ 600n {(1 - seq)*rb0*vdd + seq*vdd} {600n + tr} {(1 - seq)*rb0*vdd})
Xb4 b4a b4 vdd 0 cuelc_drv
Xb3 b3a b3 vdd 0 cuelc_drv
Xb2 b2a b2 vdd 0 cuelc_drv
Xb1 b1a b1 vdd 0 cuelc_drv
Xb0 b0a b0 vdd 0 cuelc_drv
Xkick tp tn cuelc_kick
* next stages on each tank side: the detector's AC-coupling MIM (about 0.2 pF) in series
* with its follower gate and bias resistor, about 25 fF; the buffer's AC-coupling cap in
* series with its common-source input (W = 20 um, Miller gain about 2), about 50 fF
Cl_tp tp 0 75f
Cl_tn tn 0 75f

.ic v(tp)={vdd + v_ic/2} v(tn)={vdd - v_ic/2}

.control
save v(tp) v(tn) v(iref)
* codes of the sequence, the step times, and each code's reference peak
let codes = vector(7)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 8
let codes[3] = 4
let codes[4] = 6
let codes[5] = 7
let codes[6] = 6
let aref = vector(7)
let failures = 0
* reference runs, one a distinct code (6 is run once and used twice)
let k = 0
while k < 6
  let c = codes[k]
  alterparam seq = 0
  alterparam ref = $&c
  reset
  tran 5p 50n 0 5p
  let vd = v(tp) - v(tn)
  * every measure is given an impossible value first, so a failed one is seen
  let a1max = -1
  let a1min = 1
  let a2max = -1
  let a2min = 1
  meas tran a1max max vd from=46n to=48n
  meas tran a1min min vd from=46n to=48n
  meas tran a2max max vd from=48n to=50n
  meas tran a2min min vd from=48n to=50n
  let amp1 = (a1max - a1min)/2
  let amp2 = (a2max - a2min)/2
  let drift = abs(amp2 - amp1)/amp2
  if a1max < 0 | a2max < 0 | a1min > 0 | a2min > 0 | amp2 < 0.1 | drift > 0.005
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
let aref[6] = aref[4]

* the step run
alterparam seq = 1
alterparam ref = 0
reset
tran 5p 660n 0 5p
let vd = v(tp) - v(tn)
let worst = -1
* started and settled at code 0 before the first step
let e1max = -1
let e1min = 1
let e2max = -1
let e2min = 1
meas tran e1max max vd from=48n to=50n
meas tran e1min min vd from=48n to=50n
meas tran e2max max vd from=97n to=99n
meas tran e2min min vd from=97n to=99n
let ae1 = (e1max - e1min)/2
let ae2 = (e2max - e2min)/2
if e1max < 0 | e2max < 0 | e1min > 0 | e2min > 0 | ae2 < 0.1
  echo "Error: the oscillator did not start after enable (peak $&ae2 V at 97-99 ns)"
  let failures = failures + 1
else
  let am1 = ae1*1000
  let am2 = ae2*1000
  let ar = aref[0]*1000
  echo "enable at code 0: peak $&am1 mV at 48-50 ns, $&am2 mV at 97-99 ns, reference $&ar mV"
end
let k = 1
while k < 7
  let ts = 100n*k
  let t1 = ts + 49n
  let t2 = ts + 51n
  let t3 = ts + 97n
  let t4 = ts + 99n
  let smax = -1
  let smin = 1
  let fmax = -1
  let fmin = 1
  meas tran smax max vd from=$&t1 to=$&t2
  meas tran smin min vd from=$&t1 to=$&t2
  if k < 6
    meas tran fmax max vd from=$&t3 to=$&t4
    meas tran fmin min vd from=$&t3 to=$&t4
  else
    let fmax = 1
    let fmin = -1
  end
  let cprev = codes[k - 1]
  let cnow = codes[k]
  if smax < 0 | smin > 0 | fmax < 0 | fmin > 0 | aref[k] < 0.1
    echo "Error: step $&cprev to $&cnow: a measure found nothing"
    let failures = failures + 1
  else
    let a50 = (smax - smin)/2*1000
    let a97 = (fmax - fmin)/2*1000
    let af = aref[k]*1000
    let err = abs(a50 - af)
    if err > worst
      let worst = err
    end
    if k < 6
      echo "step $&cprev to $&cnow: peak $&a50 mV at 50 ns, $&a97 mV at 98 ns, final $&af mV, error $&err mV"
    else
      echo "step $&cprev to $&cnow: peak $&a50 mV at 50 ns, final $&af mV, error $&err mV"
    end
  end
  let k = k + 1
end
if failures > 0
  echo "Error: $&failures runs or steps failed"
else
  echo "settle_mv = $&worst"
end
.endc
.end
