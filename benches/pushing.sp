cuelc pushing: frequency pushing df/dVDD of the core at the trimmed code
* The core on the lumped coil at one code (typically trimmed code 12, set below), run
* twice: with the whole supply (coil centre tap, kit buffers, reference source) at
* {vdd} - 50 mV and at {vdd} + 50 mV, by altering the supply source's offset dv between
* runs (alterparam + reset, so the .ic follows the supply). Each run starts from .ic near
* its amplitude, with the seeded kick; a started-and-settled check precedes the measures.
* mhz_per_v is |f(+50 mV) - f(-50 mV)| / 0.1 V.
.include lib/iref.spice
.include lib/kick.spice

* the code under test and its bits
.param code=12
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
* supply offset of the run (set by alterparam below)
.param dv=-0.05
* .ic as in the freq bench: tp - tn held at a_ic/Q, which at release leaves the coil with
* the peak current of a swing of peak a_ic
.param a_ic={0.34 + 0.021*code}
.param v_ic={a_ic/12}

Vsup vdd 0 {vdd + dv}
Vct vdd ct 0
Xcoil tp tn ct cuelc_coil
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xiref iref vdd cuelc_iref
Xen en vdd 0 cuelc_bit lvl=1
Xb4 b4 vdd 0 cuelc_bit lvl={bit4}
Xb3 b3 vdd 0 cuelc_bit lvl={bit3}
Xb2 b2 vdd 0 cuelc_bit lvl={bit2}
Xb1 b1 vdd 0 cuelc_bit lvl={bit1}
Xb0 b0 vdd 0 cuelc_bit lvl={bit0}
Xkick tp tn cuelc_kick
* next stages on each tank side: the detector's AC-coupling MIM (about 0.2 pF) in series
* with its follower gate and bias resistor, about 25 fF; the buffer's AC-coupling cap in
* series with its common-source input (W = 20 um, Miller gain about 2), about 50 fF
Cl_tp tp 0 75f
Cl_tn tn 0 75f

.ic v(tp)={vdd + dv + v_ic/2} v(tn)={vdd + dv - v_ic/2}

.control
save v(tp) v(tn) i(vct)
let fr = vector(2)
let vs = vector(2)
let ok = 0
let k = 0
foreach offset -0.05 0.05
  alterparam dv = $offset
  reset
  tran 5p 30n 0 5p
  let vd = v(tp) - v(tn)
  * every measure is given an impossible value first, so a failed one is seen
  let a1max = -1
  let a1min = 1
  let a2max = -1
  let a2min = 1
  let tz1 = -1
  let tz2 = -1
  let isup = -1
  meas tran a1max max vd from=10n to=20n
  meas tran a1min min vd from=10n to=20n
  meas tran a2max max vd from=20n to=30n
  meas tran a2min min vd from=20n to=30n
  meas tran tz1 when vd=0 rise=1 td=12n
  meas tran tz2 when vd=0 rise=41 td=12n
  meas tran isup avg i(vct) from=20n to=30n
  let amp1 = (a1max - a1min)/2
  let amp2 = (a2max - a2min)/2
  let drift = abs(amp2 - amp1)/amp2
  if a1max < 0 | a2max < 0 | a1min > 0 | a2min > 0 | tz1 < 0 | tz2 < tz1 | isup < 0
    echo "Error: supply offset $offset V: a measure found nothing (no oscillation in the window)"
  else
    if amp2 < 0.1 | drift > 0.02
      echo "Error: supply offset $offset V: not started and settled: peak $&amp1 V then $&amp2 V"
    else
      let fr[k] = 40/(tz2 - tz1)
      let vs[k] = @vsup[dc]
      let ok = ok + 1
      let fg = fr[k]/1e9
      let am = amp2*1000
      let im = isup*1000
      let vv = vs[k]
      echo "supply $&vv V: f $&fg GHz, peak $&am mV, core current $&im mA, settled to $&drift"
    end
  end
  let k = k + 1
  destroy all
end
if ok < 2
  echo "Error: pushing needs both runs"
else
  let dvs = vs[1] - vs[0]
  if abs(dvs - 0.1) > 1e-6
    echo "Error: the supply did not move by 0.1 V between the runs ($&dvs V)"
  else
    let push = abs(fr[1] - fr[0])/dvs/1e6
    echo "mhz_per_v = $&push"
  end
end
.endc
.end
