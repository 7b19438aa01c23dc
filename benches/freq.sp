cuelc freq: oscillation frequency and differential peak of the core at all 32 tail codes
* The core on the lumped coil (centre tap at vdd), fed by the 40 uA bench reference,
* en and b4..b0 from bench sources through 50 ohm into kit buffers. One run per code
* (alterparam + reset); each starts from .ic near its expected amplitude, with the
* seeded kick on all the time. A started-and-settled check precedes the measures.
.include lib/iref.spice
.include lib/kick.spice

* tail code of the pass, and its bits (set by alterparam in the loop below)
.param code=0
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
* expected differential peak of the code (about 340 mV + 21 mV/LSB at typical, as this
* bench measured). The .ic holds tp - tn at a_ic/Q = a_ic/12 through the operating
* point; the coil's 2.56 ohm then carries a_ic/(w*L_diff) = a_ic/30.8 ohm, which at
* release is the peak inductor current of a swing of peak a_ic.
.param a_ic={0.34 + 0.021*code}
.param v_ic={a_ic/12}

Vsup vdd 0 {vdd}
* Vct carries the coil's centre-tap current, which is the tail current (from vdd into ct)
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

.ic v(tp)={vdd + v_ic/2} v(tn)={vdd - v_ic/2}

.control
save v(tp) v(tn) i(vct) v(xdut.tail)
let failures = 0
let c = 0
while c < 32
  * bits of the code, LSB first
  let r = c
  let b0 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b1 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b2 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b3 = r - 2*floor(r/2)
  let r = floor(r/2)
  let b4 = r - 2*floor(r/2)
  alterparam code = $&c
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  tran 5p 20n 0 5p
  let vd = v(tp) - v(tn)
  * every measure is given an impossible value first, so a failed one is seen
  let a1max = -1
  let a1min = 1
  let a2max = -1
  let a2min = 1
  let tz1 = -1
  let tz2 = -1
  let itl = -1
  let vtl = -1
  let vtmin = -1
  meas tran a1max max vd from=12n to=16n
  meas tran a1min min vd from=12n to=16n
  meas tran a2max max vd from=16n to=20n
  meas tran a2min min vd from=16n to=20n
  meas tran tz1 when vd=0 rise=1 td=15n
  meas tran tz2 when vd=0 rise=11 td=15n
  meas tran itl avg i(vct) from=16n to=20n
  meas tran vtl avg v(xdut.tail) from=16n to=20n
  meas tran vtmin min v(xdut.tail) from=16n to=20n
  let amp1 = (a1max - a1min)/2
  let amp2 = (a2max - a2min)/2
  let drift = abs(amp2 - amp1)/amp2
  if a1max < 0 | a2max < 0 | a1min > 0 | a2min > 0 | tz1 < 0 | tz2 < tz1 | itl < 0 | vtmin < 0
    echo "Error: code $&c: a measure found nothing (no oscillation in the window)"
    let failures = failures + 1
  else
    if amp2 < 0.1 | drift > 0.02
      echo "Error: code $&c not started and settled: peak $&amp1 V then $&amp2 V"
      let failures = failures + 1
    else
      let fg = 10/(tz2 - tz1)/1e9
      let am = amp2*1000
      let im = itl*1000
      echo "f_ghz = $&fg"
      echo "amp_code_mv = $&am"
      echo "itail_code_ma = $&im"
      echo "code $&c: f $&fg GHz, peak $&am mV, tail $&im mA, tail node mean $&vtl V min $&vtmin V, settled to $&drift"
      if c = 16
        echo "amp_mid_mv = $&am"
      end
    end
  end
  destroy all
  let c = c + 1
end
if failures > 0
  echo "Error: $&failures codes failed"
end
.endc
.end
