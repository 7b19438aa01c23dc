cuelc pushing: frequency pushing df/dVDD of the core at the trimmed code
.include lib/iref.spice
.include lib/kick.spice

* CODE
.param code=11 ; the search's code at tt_1v8_25 on the extracted core with the bank in (trim bench)
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
* supply offset, set by alterparam
.param dv=-0.05
* expected peak of the code, as in the freq bench
.param a_ic={0.30 + 0.018*code}
.param v_ic={a_ic/12}

* CORE ON THE COIL
Vsup vdd 0 {vdd + dv}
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

.ic v(tp)={vdd + dv + v_ic/2} v(tn)={vdd + dv - v_ic/2}

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )

let vs_offset = vector(2)
let vs_offset[0] = -0.05
let vs_offset[1] = 0.05

* BAND FOR 2.45 GHZ AT VTUNE 0.85 V
* picked at the first supply and kept for both
band_pick vband 2.45e9
alterparam band = $&band_pick_band
save v(tp) v(tn) i(vct)
let fr = vector(2)
let vs = vector(2)
let ok = 0

* EACH SUPPLY
let k = 0
while k < 2
  let offset = vs_offset[k]
  alterparam dv = $&offset
  reset
  tran 5p 30n 0 5p
  let vd = v(tp) - v(tn)

  * peak, settling and frequency
  osc_settled vd 10n 20n 20n 30n 0.1 0.02
  osc_freq vd 12n 40

  * the first run's offset from the .ac may move the band once; it runs again
  if k = 0 & band_ran < 0
    if osc_hz > 0
      band_offset 2.45e9 $&osc_hz
      if band_moved
        echo "band moved from $&band_ran to $&band_pick_band"
        alterparam band = $&band_pick_band
        destroy all
        continue
      end
    end
  end
  let isup = -1
  meas tran isup avg i(vct) from=20n to=30n

  let amp1 = osc_amp_first
  let amp2 = osc_amp_last
  let drift = osc_drift
  if amp1 < 0 | amp2 < 0 | osc_hz < 0 | isup < 0
    echo "Error: supply offset $&offset V: a measure found nothing (no oscillation in the window)"
  else
    if osc_settled = 0
      echo "Error: supply offset $&offset V: not started and settled: peak $&amp1 V then $&amp2 V"
    else
      let fr[k] = osc_hz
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
echo "band = $&band_pick_band"

* PUSHING
if ok < 2
  echo "Error: pushing needs both runs"
else
  let dvs = vs[1] - vs[0]
  if abs(dvs - 0.1) > 1e-6
    echo "Error: the supply did not move by 0.1 V between the runs ($&dvs V)"
  else
    osc_pushing fr[0] fr[1] vs[0] vs[1]
    if osc_mhz_per_v < 0
      echo "Error: no pushing from the two runs"
    end
    echo "mhz_per_v = $&osc_mhz_per_v"
  end
end
.endc
.end
