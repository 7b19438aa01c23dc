cuelc startup: enable to 90% of the final differential peak, code 0, seeded kick
.include lib/iref.spice
.include lib/kick.spice

* CORE ON THE COIL
Vsup vdd 0 {vdd}
* tail current sense
Vct vdd ct 0
Xcoil tp tn ct cuelc_coil
Xdut tp tn iref en b4 b3 b2 b1 b0 0 cuelc_core
Xiref iref vdd cuelc_iref
Xen en vdd 0 cuelc_step t0=2n
Xb4 b4 vdd 0 cuelc_bit lvl=0
Xb3 b3 vdd 0 cuelc_bit lvl=0
Xb2 b2 vdd 0 cuelc_bit lvl=0
Xb1 b1 vdd 0 cuelc_bit lvl=0
Xb0 b0 vdd 0 cuelc_bit lvl=0
* kick deviation, zero in the last run
.param ksig=0.877u
Xkick tp tn cuelc_kick sigma={ksig}
* detector and buffer inputs
Cl_tp tp 0 93f
Cl_tn tn 0 93f
.include lib/tuning.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )

* BAND FOR 2.45 GHZ AT VTUNE 0.85 V
* The .ac sees the tank with the tail off (en rises at 2 ns). The run's offset may move the
* band once, and the run is then repeated at the band picked.
band_pick vband 2.45e9
alterparam band = $&band_pick_band
let run = 0
while run < 2
  reset
  save v(tp) v(tn) i(vct) v(xen.a)
  tran 5p 120n 0 5p
  let vd = v(tp) - v(tn)
  let run = 2
  if band_ran < 0
    osc_freq vd 100n 40
    if osc_hz > 0
      band_offset 2.45e9 $&osc_hz
      if band_moved
        echo "band moved from $&band_ran to $&band_pick_band: the start-up runs again"
        alterparam band = $&band_pick_band
        destroy all
        let run = 1
      end
    end
  end
end
echo "band = $&band_pick_band"
let vd = v(tp) - v(tn)
let itail = i(vct)
let vhalf = @vsup[dc]/2

* final peak and tail current
osc_settled vd 110n 115n 115n 120n 0.1 0.02
let amp1 = osc_amp_first
let amp2 = osc_amp_last
let drift = osc_drift
let ifin = -1
meas tran ifin avg itail from=115n to=120n

* time to 90% and tail-on time
if amp1 < 0 | amp2 < 0 | ifin <= 0
  echo "Error: a measure found nothing (no oscillation at the end)"
else
  if osc_settled = 0
    echo "Error: not started and settled: peak $&amp1 V then $&amp2 V"
  else
    osc_t90 vd v(xen.a) $&vhalf osc_amp_last
    let ion = 0.9*ifin
    let tion = -1
    meas tran tion when itail=$&ion rise=1
    if osc_t90_s < 0 | tion < 0
      echo "Error: the enable edge or the 90% crossings were not found"
    else
      let t90 = osc_t90_s*1e9
      let ton = (tion - osc_t90_enable)*1e9
      let am = amp2*1000
      let im = ifin*1000
      echo "t90_ns = $&t90"
      echo "ton_ns = $&ton"
      echo "settled: final peak $&am mV (drift $&drift over the last 10 ns), tail $&im mA"
    end
  end
end

* WITHOUT THE KICK
let p20 = -1
let avd = abs(vd)
meas tran p20 max avd from=20n to=22n
let p20_mv = p20*1000
echo "peak_20ns_kick_mv = $&p20_mv"
alterparam ksig=0
reset
tran 5p 30n 0 5p
let vd = v(tp) - v(tn)
let p20 = -1
let avd = abs(vd)
meas tran p20 max avd from=20n to=22n
let p20_mv = p20*1000
echo "peak_20ns_nokick_mv = $&p20_mv"
.endc
.end
