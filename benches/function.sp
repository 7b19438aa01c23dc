cuelc function: the whole circuit with the trim logic in the loop, enable to done

.include benches/lib/loop.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )

* BAND FOR 2.45 GHZ AT VTUNE 0.85 V
* The .ac sees the tank with the tail off (en rises at 10 ns); a probe of the loop at a fused
* code corrects it by the large-signal offset, so the search runs once. A tran after another
* needs a reset, or d_cosim's logic misses its clock.
band_pick vband 2.45e9
loop_probe 2.45e9
reset
save v(tp) v(tn) v(cmp) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(fuse_wr)
+ v(fd4) v(fd3) v(fd2) v(fd1) v(fd0) v(vdd) v(iref) v(idet) v(ibuf) i(vdd)
+ v(xdut.vdd_tank) v(xdut.vdd_det) v(xdut.vdd_cmp) v(xdut.vdd_buf) v(xdut.vdd_dig)
+ v(xdut.det) v(xdut.thr) v(xdut.rep)
alter vband dc = $&band_pick_band
alter @vband[pwl] = [ 0 $&band_pick_band 1 $&band_pick_band ]
tran 5p 702n 0 5p
echo "band = $&band_pick_band"
let vd = v(tp) - v(tn)
let vh = 0.5 * v(vdd)
let vhalf = vh[0]

* TRIALS
* code and decision 1 ns before the rise that samples them
let k = 1
while k le 5
  let ts = 100n + k * 100n - 1n
  trim_code $&ts $&vhalf b4 b3 b2 b1 b0
  let tc = trim_code_value
  meas tran tcm find v(cmp) at=$&ts
  meas tran tde find v(xdut.det) at=$&ts
  meas tran tth find v(xdut.thr) at=$&ts
  let td = tcm gt vh[0]
  let ddt = (tde - tth) * 1000
  echo "trial_code = $&tc"
  echo "decision = $&td"
  echo "det_minus_thr_mv = $&ddt"
  let k = k + 1
end

* RESULT
trim_code 699n $&vhalf b4 b3 b2 b1 b0
let fcode = trim_code_value
trim_code 699n $&vhalf fd4 fd3 fd2 fd1 fd0
let fdata = trim_code_value
meas tran fdone find v(done) at=699n
meas tran fwr max v(fuse_wr) from=590n to=699n
if fcode lt 0 | fdata lt 0
  echo "Error: the final code or the fused word has no clear level"
end
echo "code = $&fcode"
echo "fuse_data = $&fdata"

* STARTED AND SETTLED
osc_settled vd 650n 675n 675n 700n 0.1 0.02
let amp2 = osc_amp_last
let drift = osc_drift
if amp2 lt 0.1
  echo "Error: the oscillator did not start (differential peak $&amp2 V)"
end
if drift gt 0.02
  echo "Error: the amplitude did not settle (650-675 ns against 675-700 ns: $&drift)"
end
if fdone lt vh[0]
  echo "Error: the search did not end (done low at 699 ns)"
end
if fwr lt vh[0]
  echo "Error: no fuse_wr pulse at the end of the search"
end
let settled = osc_settled
echo "settled = $&settled"
let amp_mv = amp2 * 1000
echo "amp_mv = $&amp_mv"

* FREQUENCY
* 100 periods from 650 ns
osc_freq vd 650n 100
if osc_hz lt 0
  echo "Error: no 100 periods after 650 ns"
end
let f_ghz = osc_hz / 1e9
echo "f_ghz = $&f_ghz"

* POWER AND BLOCK CURRENTS
* through the top's supply straps, 1 ohm to the tank and 2 ohm to the others
meas tran ivdd avg i(vdd) from=601n to=701n
meas tran vsup avg v(vdd) from=601n to=701n
let s_tank = v(vdd) - v(xdut.vdd_tank)
meas tran dtank avg s_tank from=601n to=701n
let s_det = v(vdd) - v(xdut.vdd_det)
meas tran ddet avg s_det from=601n to=701n
let s_cmp = v(vdd) - v(xdut.vdd_cmp)
meas tran dcmp avg s_cmp from=601n to=701n
let s_buf = v(vdd) - v(xdut.vdd_buf)
meas tran dbuf avg s_buf from=601n to=701n
let s_dig = v(vdd) - v(xdut.vdd_dig)
meas tran ddig avg s_dig from=601n to=701n
* i(vdd) holds the three reference currents too
let power_mw = -ivdd * vsup * 1000
echo "power_mw = $&power_mw"
let i_core_ma = dtank / 1 * 1000
let i_det_ma = ddet / 2 * 1000
let i_cmp_ma = dcmp / 2 * 1000
let i_buf_ma = dbuf / 2 * 1000
let i_dig_ma = ddig / 2 * 1000
let i_total_ma = -ivdd * 1000
echo "i_core_ma = $&i_core_ma"
echo "i_det_ma = $&i_det_ma"
echo "i_cmp_ma = $&i_cmp_ma"
echo "i_buf_ma = $&i_buf_ma"
echo "i_dig_ma = $&i_dig_ma"
echo "i_total_ma = $&i_total_ma"
let i_sum_ma = i_core_ma + i_det_ma + i_cmp_ma + i_buf_ma + i_dig_ma
echo "i_blocks_ma = $&i_sum_ma"
.endc
.end
