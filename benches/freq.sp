cuelc freq: oscillation frequency and differential peak of the core at all 32 tail codes
.include lib/iref.spice
.include lib/kick.spice

* CODE
* set by alterparam in the loop
.param code=0
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
* expected peak of the code, held as a_ic/Q across the tank by the .ic
.param a_ic={0.30 + 0.018*code}
.param v_ic={a_ic/12}

* CORE ON THE COIL
Vsup vdd 0 {vdd}
* tail current sense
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
* detector and buffer inputs
Cl_tp tp 0 93f
Cl_tn tn 0 93f
.include lib/tuning.spice

.ic v(tp)={vdd + v_ic/2} v(tn)={vdd - v_ic/2}

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
let failures = 0

* BAND FOR 2.45 GHZ AT VTUNE 0.85 V
band_pick vband 2.45e9
alterparam band = $&band_pick_band
save v(tp) v(tn) i(vct) v(xdut.tail)

* EACH CODE
let c = 0
while c < 32
  * bits, LSB first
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

  * peak, settling and frequency
  osc_settled vd 12n 16n 16n 20n 0.1 0.02
  osc_freq vd 15n 10

  * tail current and node
  let itl = -1
  let vtl = -1
  let vtmin = -1
  meas tran itl avg i(vct) from=16n to=20n
  meas tran vtl avg v(xdut.tail) from=16n to=20n
  meas tran vtmin min v(xdut.tail) from=16n to=20n

  * the first transient's offset from the .ac may move the band once; code 0 runs again
  if c = 0 & band_ran < 0 & osc_hz > 0
    band_offset 2.45e9 $&osc_hz
    if band_moved
      echo "band moved from $&band_ran to $&band_pick_band: code 0 runs again"
      alterparam band = $&band_pick_band
      destroy all
      continue
    end
  end

  let amp1 = osc_amp_first
  let amp2 = osc_amp_last
  let drift = osc_drift
  if amp1 < 0 | amp2 < 0 | osc_hz < 0 | itl < 0 | vtmin < 0
    echo "Error: code $&c: a measure found nothing (no oscillation in the window)"
    let failures = failures + 1
  else
    if osc_settled = 0
      echo "Error: code $&c not started and settled: peak $&amp1 V then $&amp2 V"
      let failures = failures + 1
    else
      let fg = osc_hz/1e9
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
echo "band = $&band_pick_band"
.endc
.end
