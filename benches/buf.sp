cuelc_buf: LO buffer driven from the tank at 2.45 GHz, loaded by the mixer-input model
* tp/tn: 2.45 GHz sine, 250 mV a side in antiphase (500 mV differential peak), centred at
* vdd as the tank's centre tap holds it, through 180 ohm a side (the tank's parallel loss
* is about 360 ohm differential). The buffer's reference is its own 20 uA source (ibuf).
* Prints swing_mv: differential peak of lop - lon, (max - min) / 2 over the last 4 ns of
* 30 ns (the gate bias settles with 20 kohm x 0.18 pF = 3.6 ns); ibuf_ma: the buffer's
* supply current, its vdd pin plus its reference, averaged over the same window.
* The swing must agree within 1% between 22..26 ns and 26..30 ns, or the run is void.

.include lib/mixer.spice
.include lib/ibuf.spice

.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0

* tank drive
Vtp tps 0 SIN({vdd} 0.25 2.45g 0 0 0)
Vtn tns 0 SIN({vdd} 0.25 2.45g 0 0 180)
Rtp tps tp 180
Rtn tns tn 180

* buffer: its supply and reference through 0 V current sensors
Vsdd vdd vddb 0
Xref ibufs vdd cuelc_ibuf_ref i=20u
Vsib ibufs ibuf 0
Xdut tp tn lop lon ibuf vddb vss cuelc_buf

* mixer input, its signal bias at mid-rail
Vmid vmid 0 {vdd/2}
Xmix lop lon vmid vss cuelc_mixer_in

.control
set noaskquit
save v(tp) v(tn) v(lop) v(lon) i(Vsdd) i(Vsib)
tran 2p 30n 0 5p
let vdo = v(lop) - v(lon)
let vdi = v(tp) - v(tn)
let omax = -1
let omin = 1
let amax = -1
let amin = 1
let imean = -1
let iref = -1
let tmax = -1
let tmin = 1
meas tran omax max vdo from=26n to=30n
meas tran omin min vdo from=26n to=30n
meas tran amax max vdo from=22n to=26n
meas tran amin min vdo from=22n to=26n
meas tran tmax max vdi from=26n to=30n
meas tran tmin min vdi from=26n to=30n
meas tran imean avg i(Vsdd) from=26n to=30n
meas tran iref avg i(Vsib) from=26n to=30n
let swing = 1000 * (omax - omin) / 2
let early = 1000 * (amax - amin) / 2
let tank = 1000 * (tmax - tmin) / 2
let ima = 1000 * (imean + iref)
if swing < 1 | tank < 1 | imean < 0 | iref < 0
  echo "Error: a measure failed (swing $&swing mV, tank $&tank mV, idd $&imean A, iref $&iref A)"
else
  if abs(swing - early) > 0.01 * swing
    echo "Error: not settled: swing $&early mV at 22..26 ns, $&swing mV at 26..30 ns"
  else
    echo "tank_mv = $&tank"
    echo "swing_mv = $&swing"
    echo "ibuf_ma = $&ima"
  end
end
.endc
.end
