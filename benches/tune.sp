cuelc tune: band map, coverage, band overlap, K_VCO and the bank's Q on the core, coil and tuning cells
.include lib/iref.spice
.include lib/kick.spice
.include spice/cuelc_tune.spice

* CODES
* tail code 9 gives about 500 mV at tt near band 7 with the tuning cells' loss
.param code=9
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param band=7
.param k0={band - 2*floor(band/2)} k1={floor(band/2) - 2*floor(band/4)}
.param k2={floor(band/4) - 2*floor(band/8)} k3={floor(band/8) - 2*floor(band/16)}
.param vt=0.85
* expected peak, held as a_ic/Q across the tank by the .ic
.param a_ic=0.5
.param v_ic={a_ic/12}

* CORE, COIL AND TUNING CELLS
Vsup vdd 0 {vdd}
Xcoil tp tn vdd cuelc_coil
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xtune tp tn k3 k2 k1 k0 vtune vdd 0 cuelc_tune
Xiref iref vdd cuelc_iref
Xen en vdd 0 cuelc_bit lvl=1
Xb4 b4 vdd 0 cuelc_bit lvl={bit4}
Xb3 b3 vdd 0 cuelc_bit lvl={bit3}
Xb2 b2 vdd 0 cuelc_bit lvl={bit2}
Xb1 b1 vdd 0 cuelc_bit lvl={bit1}
Xb0 b0 vdd 0 cuelc_bit lvl={bit0}
Xk3 k3 vdd 0 cuelc_bit lvl={k3}
Xk2 k2 vdd 0 cuelc_bit lvl={k2}
Xk1 k1 vdd 0 cuelc_bit lvl={k1}
Xk0 k0 vdd 0 cuelc_bit lvl={k0}
Xkick tp tn cuelc_kick
* detector and buffer inputs
Cl_tp tp 0 93f
Cl_tn tn 0 93f
* admittance probe for the .ac runs, into tp
Iac tn tp dc 0 ac 1

* LOOP FILTER
Vtune vt_src 0 {vt}
Rlf vt_src vtune 1k
Clf vtune 0 20p

* BANK Q AT BAND 15
* bus and bank alone, driven differentially about vdd
Vqp qp vdd dc 0 ac 0.5
Vqn vdd qn dc 0 ac 0.5
Xqbusp qp qpt cuelc_tune_bus
Xqbusn qn qnt cuelc_tune_bus
Xqbank qpt qnt kq kq kq kq vdd 0 cuelc_bank
Xkq kq vdd 0 cuelc_bit lvl=1

.ic v(tp)={vdd + v_ic/2} v(tn)={vdd - v_ic/2}

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
save v(tp) v(tn) i(vqp)
let failures = 0
let target = 2.45e9
let vstep = 0.15

* BAND MAP FROM .AC
* resonance of the running circuit's small-signal tank at vtune 0.4 and 1.3 V; the band and
* vtune sources are altered in place, which saves a reload of the models for each run
let ac_hi = vector(16)
let ac_lo = vector(16)
let ac_mid = vector(3)
let ac_runs = 0
let q_bank = -1
let vsup = @vsup[dc]
let b = 0
while b < 16
  tune_band b vsup
  let n = 0
  foreach v 0.4 1.3
    alter vtune dc = $v
    tune_ac tp tn
    if n = 0
      let ac_hi[b] = tune_f0
    else
      let ac_lo[b] = tune_f0
    end
    if b = 15 & n = 0
      let yq = -i(vqp)
      let qq = imag(yq)/real(yq)
      meas ac q_bank_at find qq at=2.45e9
      let q_bank = q_bank_at
    end
    let n = n + 1
    destroy all
  end
  let b = b + 1
end

* at 0.85 V only near the band whose mean of the two ends is nearest 2.45 GHz, with the
* large-signal offset seen at the three corners (+1.2 to +1.5%) as a first guess
let guess = 1.013
let ac_guess = (ac_hi + ac_lo)*guess/2
tune_pick ac_guess target
let low = tune_pick - 1
if low > 13
  let low = 13
end
if low < 0
  let low = 0
end
let b = 0
while tune_pick >= 0 & b < 3
  let bb = low + b
  tune_band bb vsup
  alter vtune dc = 0.85
  tune_ac tp tn
  let ac_mid[b] = tune_f0
  destroy all
  let b = b + 1
end

* ONE TRANSIENT RUN
* Each run starts from the operating point at its vtune and near its peak, so the varactor's
* bias needs no settling (its gate taps settle in about 40 ns, its wells in 20 ns).
let tr_f = -1
let tr_amp = -1
let tr_runs = 0
let tr_band = -1
let tr_vt = -1
let tr_aic = 0.5

* PICKED BAND
* nearest 2.45 GHz at vtune 0.85 V, of the three bands above, once the large-signal offset is
* applied. The first run starts from 500 mV and is rerun from the peak it reached when it has not
* settled; the offset of the first run moves the pick at most twice.
tune_pick ac_mid target
let pick = -1
if tune_pick >= 0
  let pick = low + tune_pick
end
let ratio_mid = 1
let tries = 0
while tries < 3 & pick >= 0
  let tr_band = pick
  let tr_vt = 0.85
  tune_run tp tn
  if tr_f < 0 & tries = 0
    echo "rerun from the peak reached"
    tune_run tp tn
  end
  let tries = tries + 1
  if tr_f > 0
    let ratio_mid = tr_f/ac_mid[pick - low]
    let f_mid_pick = tr_f
    let ac_moved = ac_mid*ratio_mid
    tune_pick ac_moved target
    if tune_pick < 0 | low + tune_pick = pick
      let tries = 3
    else
      let pick = low + tune_pick
    end
  else
    let pick = -1
  end
end
if pick < 0
  echo "Error: no band picked (a run at vtune 0.85 V failed)"
  let failures = failures + 1
end

* STAIRCASE AT THE PICKED BAND
* vtune 0.4 to 1.3 V in 0.15 V steps, one short run each
let stair = vector(7)
let k = 0
while pick >= 0 & k < 7
  if k = 3
    let stair[k] = f_mid_pick
  else
    let tr_band = pick
    let tr_vt = 0.4 + k*vstep
    tune_run tp tn
    let stair[k] = tr_f
  end
  let k = k + 1
end
let ratio_hi = -1
let ratio_lo = -1
if pick >= 0 & stair[0] > 0 & stair[6] > 0
  let ratio_hi = stair[0]/ac_hi[pick]
  let ratio_lo = stair[6]/ac_lo[pick]
end

* CARRY ON TRANSISTORS
* bands 7 and 8 at both vtune ends; the staircase's ends when one of them is picked
let carry_hi = vector(2)
let carry_lo = vector(2)
let c = 0
while c < 2
  let cb = 7 + c
  if cb = pick
    let carry_hi[c] = stair[0]
    let carry_lo[c] = stair[6]
  else
    let tr_band = cb
    let tr_vt = 0.4
    tune_run tp tn
    let carry_hi[c] = tr_f
    let tr_vt = 1.3
    tune_run tp tn
    let carry_lo[c] = tr_f
  end
  let c = c + 1
end

* FIGURES
echo "runs: $&ac_runs .ac, $&tr_runs transient"
if ratio_hi > 0 & ratio_lo > 0
  let map_hi = ac_hi*ratio_hi
  let map_lo = ac_lo*ratio_lo
  let off_hi = (ratio_hi - 1)*1e6
  let off_mid = (ratio_mid - 1)*1e6
  let off_lo = (ratio_lo - 1)*1e6
  echo "large-signal offset against .ac at band $&pick: $&off_hi ppm at 0.4 V, $&off_mid ppm at 0.85 V, $&off_lo ppm at 1.3 V"
  let b = 0
  while b < 16
    let fh = map_hi[b]/1e9
    let fl = map_lo[b]/1e9
    echo "band_hi_ghz = $&fh"
    echo "band_lo_ghz = $&fl"
    echo "band $&b: $&fh GHz at vtune 0.4 V, $&fl at 1.3 V"
    let b = b + 1
  end
  let cover_hi = map_hi[0]/1e9
  let cover_lo = map_lo[15]/1e9
  echo "cover_hi_ghz = $&cover_hi"
  echo "cover_lo_ghz = $&cover_lo"
  tune_overlap map_hi map_lo
  if tune_overlap_valid = 1
    let pair = tune_overlap_pair
    echo "overlap_pct = $&tune_overlap_pct"
    echo "least overlap between bands $&pair and the next"
  else
    echo "Error: the band map is not in falling frequency"
    let failures = failures + 1
  end
else
  echo "Error: no large-signal offset (a staircase end failed)"
  let failures = failures + 1
end

tune_overlap carry_hi carry_lo
if tune_overlap_valid = 1
  echo "carry_overlap_pct = $&tune_overlap_pct"
else
  echo "Error: bands 7 and 8 on transistors failed or are not in falling frequency"
  let failures = failures + 1
end

tune_kvco stair vstep
if tune_kvco_valid = 1
  echo "band = $&pick"
  echo "kvco_min_mhz_v = $&tune_kvco_min"
  echo "kvco_max_mhz_v = $&tune_kvco_max"
  echo "kvco_ratio = $&tune_kvco_ratio"
  let k = 0
  while k < 7
    let vv = 0.4 + k*vstep
    let fs = stair[k]/1e9
    echo "band $&pick at vtune $&vv V: $&fs GHz"
    let k = k + 1
  end
else
  echo "Error: the staircase at band $&pick failed or is not monotonic"
  let failures = failures + 1
end

if q_bank > 0
  echo "q_bank = $&q_bank"
else
  echo "Error: no Q of the bank at 2.45 GHz"
  let failures = failures + 1
end
if failures > 0
  echo "Error: $&failures measures failed"
end
.endc
.end
