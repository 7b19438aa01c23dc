cuelc_buf: LO buffer driven from the tank at 2.45 GHz, loaded by the mixer-input model

.include lib/mixer.spice
.include lib/ibuf.spice

.param vdd=1.8
Vdd vdd 0 {vdd}
Vss vss 0 0

* TANK DRIVE
* 500 mV differential peak through the tank's own 180 ohm a side
Vtp tps 0 SIN({vdd} 0.25 2.45g 0 0 0)
Vtn tns 0 SIN({vdd} 0.25 2.45g 0 0 180)
Rtp tps tp 180
Rtn tns tn 180

* BUFFER
* supply and reference current senses
Vsdd vdd vddb 0
Xref ibufs vdd cuelc_ibuf_ref i=20u
Vsib ibufs ibuf 0
Xdut tp tn lop lon ibuf vddb vss cuelc_buf

* MIXER INPUT
Vmid vmid 0 {vdd/2}
Xmix lop lon vmid vss cuelc_mixer_in

.control
set noaskquit
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
save v(tp) v(tn) v(lop) v(lon) i(Vsdd) i(Vsib)
tran 2p 30n 0 5p
let vdo = v(lop) - v(lon)
let vdi = v(tp) - v(tn)

* swing, tank and current
osc_settled vdo 22n 26n 26n 30n 0.001 0.01
let swing = 1000*osc_amp_last
let early = 1000*osc_amp_first
osc_peak vdi 26n 30n
let tank = 1000*osc_amp
let imean = -1
let iref = -1
meas tran imean avg i(Vsdd) from=26n to=30n
meas tran iref avg i(Vsib) from=26n to=30n
let ima = 1000 * (imean + iref)

if swing < 1 | early < 0 | tank < 1 | imean < 0 | iref < 0
  echo "Error: a measure failed (swing $&swing mV, tank $&tank mV, idd $&imean A, iref $&iref A)"
else
  if osc_settled = 0
    echo "Error: not settled: swing $&early mV at 22..26 ns, $&swing mV at 26..30 ns"
  else
    echo "tank_mv = $&tank"
    echo "swing_mv = $&swing"
    echo "ibuf_ma = $&ima"
  end
end
.endc
.end
