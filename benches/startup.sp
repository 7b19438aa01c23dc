cuelc startup: enable to 90% of the final differential peak, code 0, seeded kick
* The core on the lumped coil at code 0. en rises at 2 ns at the bench source, which
* reaches the core through 50 ohm and a kit buffer (sky130_fd_sc_hd__buf_2), as at the
* top level. The seeded kick (a trrandom current sized from .noise, lib/kick.spice) is
* the only differential seed. Vct carries the coil's centre-tap current (positive from vdd into
* ct), which is the tail current, so the tail-on time (design review R8) is read from it.
.include lib/iref.spice
.include lib/kick.spice

Vsup vdd 0 {vdd}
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
* the kick's deviation, a parameter so that the last run can show the circuit without it (R9)
.param ksig=2.78u
Xkick tp tn cuelc_kick sigma={ksig}
* next stages on each tank side: the detector's AC-coupling MIM (about 0.2 pF) in series
* with its follower gate and bias resistor, about 25 fF; the buffer's AC-coupling cap in
* series with its common-source input (W = 20 um, Miller gain about 2), about 50 fF
Cl_tp tp 0 75f
Cl_tn tn 0 75f

.control
save v(tp) v(tn) i(vct) v(xen.a)
tran 5p 120n 0 5p
let vd = v(tp) - v(tn)
let itail = i(vct)
let vhalf = @vsup[dc]/2
* every measure is given an impossible value first, so a failed one is seen
let ten = -1
let a1max = -1
let a1min = 1
let a2max = -1
let a2min = 1
let ifin = -1
meas tran ten when v(xen.a)=$&vhalf rise=1
meas tran a1max max vd from=110n to=115n
meas tran a1min min vd from=110n to=115n
meas tran a2max max vd from=115n to=120n
meas tran a2min min vd from=115n to=120n
meas tran ifin avg itail from=115n to=120n
let amp1 = (a1max - a1min)/2
let amp2 = (a2max - a2min)/2
let drift = abs(amp2 - amp1)/amp2
if ten < 0 | a1max < 0 | a2max < 0 | a1min > 0 | a2min > 0 | ifin <= 0
  echo "Error: a measure found nothing (no enable edge or no oscillation at the end)"
else
  if amp2 < 0.1 | drift > 0.02
    echo "Error: not started and settled: peak $&amp1 V then $&amp2 V"
  else
    let vup = 0.9*amp2
    let vdn = -0.9*amp2
    let ion = 0.9*ifin
    let tup = -1
    let tdn = -1
    let tion = -1
    meas tran tup when vd=$&vup rise=1
    meas tran tdn when vd=$&vdn fall=1
    meas tran tion when itail=$&ion rise=1
    if tup < 0 | tdn < 0 | tion < 0
      echo "Error: the 90% crossings were not found"
    else
      let t90 = (tup - ten)*1e9
      if tdn < tup
        let t90 = (tdn - ten)*1e9
      end
      let ton = (tion - ten)*1e9
      let am = amp2*1000
      let im = ifin*1000
      echo "t90_ns = $&t90"
      echo "ton_ns = $&ton"
      echo "settled: final peak $&am mV (drift $&drift over the last 10 ns), tail $&im mA"
    end
  end
end
* Why the kick is there (design review R9): the differential peak 18 to 20 ns after the
* enable edge with the kick, then in a second run with the kick's deviation at zero, where
* only the solver's round-off seeds the symmetric circuit.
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
