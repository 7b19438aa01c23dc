cuelc detector bench: reading of the differential peak, 300 to 700 mV, gain and offset fixed at typical

.include lib/clk.spice
.include lib/tankdrv.spice
.include lib/detref.spice

.param drive=0.5
.param stepa=0

Vdd vdd 0 {vdd}
* separate supply taps so each block's current is read
Vmd vdd vdd_det 0
Vmc vdd vdd_cmp 0

Xtank tp tn vdd tankdrv amp={drive}
* one-LSB step sources for the tracking run (zero amplitude otherwise); their delays are whole
* periods of 2.45 GHz (490 and 980), so they add in phase with the drive
Istepu tn tp sin(0 {stepa/360} 2.45g 200n 0 0)
Istepd tp tn sin(0 {stepa/360} 2.45g 400n 0 0)

Xidet idet vdd detref_idet
Xvbd vbd 0 detref_vbd
Xvthr vthr 0 detref_vthr

* current sense on each tank side, for the detector's load on the tank
Vsp tp tpd 0
Vsn tn tnd 0
Xdet tpd tnd vbd vthr idet det rep thr vdd_det 0 cuelc_det

Xclk clk 0 clk10m
Xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xcmp det thr clkb cmp vdd_cmp 0 cuelc_cmp
* next stage: the logic's input, estimated as 5 fF
Cload_cmp cmp 0 5f

.control
* TYPICAL CONSTANTS
* gain and off_mv as printed by: signoff sim signoff/cuelc.toml detector --corner tt_1v8_25
* (gain = 0.33245, off_mv = -14.151); the det_const row fails when they go stale
let g_tt = 0.33245
let off_tt = -14.151m

setcs sourcepath = ( $ROOT/benches/lib )
save v(det) v(rep) v(thr) v(cmp) v(clkb) i(vmd) i(vmc) v(tp) v(tn) v(vdd) i(vsp) i(vsn)
let amps = vector(5)
let amps[0] = 0.3
let amps[1] = 0.4
let amps[2] = 0.5
let amps[3] = 0.6
let amps[4] = 0.7
let dr = vector(5)
let errs = vector(5)
let detv = vector(5)
let thrv = vector(5)
let repv = vector(5)
let kick = vector(5)
let ripple = vector(5)
let idd_det = 0
let idd_cmp = 0
let load_ff = 0
let load_kohm = 0
let i = 0
foreach a 0.3 0.4 0.5 0.6 0.7
  alterparam drive = $a
  reset
  tran 10p 252n 0 10p
  let dmr = v(det) - v(rep)
  let dmt = v(det) - v(thr)
  let m_late = -99
  let m_early = -99
  meas tran m_late avg dmr from=240n to=250n
  meas tran m_early avg dmr from=140n to=150n
  if m_late = -99
    echo "Error: det - rep could not be measured at drive $a V"
  end
  if abs(m_late - m_early) > 0.5m
    echo "Error: det - rep not settled at drive $a V: $&m_early V at 150 ns, $&m_late V at 250 ns"
  end
  let dr[i] = m_late
  let m_det = -99
  let m_thr = -99
  let m_rep = -99
  meas tran m_det avg v(det) from=240n to=250n
  meas tran m_thr avg v(thr) from=240n to=250n
  meas tran m_rep avg v(rep) from=240n to=250n
  let m_pp = -99
  meas tran m_pp pp v(det) from=249.5n to=249.91n
  let ripple[i] = m_pp
  let detv[i] = m_det
  let thrv[i] = m_thr
  let repv[i] = m_rep
  * kickback: shift of det - thr over the first ns of evaluation against the 2 ns before it
  let k_pre = -99
  let k_post = -99
  meas tran k_pre avg dmt from=248n to=250n
  meas tran k_post avg dmt from=250.2n to=251.2n
  let kick[i] = k_post - k_pre
  if i = 2
    * supply currents over one whole clock period (reset and evaluation)
    meas tran m_idet avg i(vmd) from=150n to=250n
    meas tran m_icmp avg i(vmc) from=150n to=250n
    let idd_det = m_idet
    let idd_cmp = m_icmp

    * load on each tank side over 24 periods
    let t_end = 240n + 24 / 2.45g
    let vs_p = v(tp) - v(vdd)
    let vs_n = v(tn) - v(vdd)
    let is_p = i(vsp)
    let is_n = i(vsn)
    det_load vs_p is_p 240n $&t_end 2.45g
    let ld_p = det_load_ff
    let lr_p = det_load_kohm
    let ok_p = det_load_ok
    det_load vs_n is_n 240n $&t_end 2.45g
    if ok_p = 0 | det_load_ok = 0
      echo "Error: no load on the tank measured"
    end
    let load_ff = (ld_p + det_load_ff) / 2
    let load_kohm = (lr_p + det_load_kohm) / 2
  end
  let i = i + 1
end

* GAIN, OFFSET AND READING ERROR
det_fit amps dr g_tt off_tt
if det_fit_ok = 0
  echo "Error: no line through det - rep at this corner"
end
let gain = det_gain
let off_mv = det_off_mv
let errs = det_errs
let err_300_mv = errs[0]
let err_400_mv = errs[1]
let err_500_mv = errs[2]
let err_600_mv = errs[3]
let err_700_mv = errs[4]
let err_mv = det_err_mv
let const_drift_mv = det_drift_mv
let kick_mv = abs(kick[2]) * 1000
let kick_max_mv = vecmax(abs(kick)) * 1000
let ripple_mv = vecmax(ripple) * 1000
let det_lo_v = detv[0]
let det_hi_v = detv[4]
let thr_lo_v = vecmin(thrv)
let thr_hi_v = vecmax(thrv)
let rep_v = repv[2]
let thr_rep_mv = (thrv[2] - repv[2]) * 1000
* the drive at which det - rep equals thr - rep, by the line at this corner
let trip_mv = ((thrv[2] - repv[2]) - det_off_mv / 1000) / det_gain * 1000
let idet_ua = idd_det * 1e6
let icmp_ua = idd_cmp * 1e6
echo "gain = $&gain"
echo "off_mv = $&off_mv"
echo "err_300_mv = $&err_300_mv"
echo "err_400_mv = $&err_400_mv"
echo "err_500_mv = $&err_500_mv"
echo "err_600_mv = $&err_600_mv"
echo "err_700_mv = $&err_700_mv"
echo "err_mv = $&err_mv"
echo "const_drift_mv = $&const_drift_mv"
echo "kick_mv = $&kick_mv"
echo "kick_max_mv = $&kick_max_mv"
echo "ripple_mv = $&ripple_mv"
echo "det_lo_v = $&det_lo_v"
echo "det_hi_v = $&det_hi_v"
echo "thr_lo_v = $&thr_lo_v"
echo "thr_hi_v = $&thr_hi_v"
echo "rep_v = $&rep_v"
echo "thr_rep_mv = $&thr_rep_mv"
echo "trip_mv = $&trip_mv"
echo "idd_det_ua = $&idet_ua"
echo "load_ff = $&load_ff"
echo "load_kohm = $&load_kohm"
echo "idd_cmp_ua = $&icmp_ua"

* tracking: drive 500 mV, one LSB (+17 mV) up at 200 ns and back down at 400 ns, both at a clk
* rise (the search's code change); the comparator evaluates 50 ns later (250 ns, 450 ns). The
* residual is det - rep in the 2 ns before that evaluation less its value at the same phase a
* clock period later (350 ns, 550 ns), as a fraction of the step.
alterparam drive = 0.5
alterparam stepa = 0.017
reset
tran 10p 552n 0 10p
let dmr = v(det) - v(rep)
let s0 = -99
let s1 = -99
let s2 = -99
let s3 = -99
let s4 = -99
meas tran s0 avg dmr from=148n to=150n
meas tran s1 avg dmr from=248n to=250n
meas tran s2 avg dmr from=348n to=350n
meas tran s3 avg dmr from=448n to=450n
meas tran s4 avg dmr from=548n to=550n
let stepv = s2 - s0
if abs(stepv) < 2m
  echo "Error: det - rep moved only $&stepv V for a one-LSB drive step"
end
let step_mv = stepv * 1000
let track_up_pct = (s1 - s2) / (s2 - s0) * 100
let track_dn_pct = (s3 - s4) / (s4 - s2) * 100
echo "step_mv = $&step_mv"
echo "track_up_pct = $&track_up_pct"
echo "track_dn_pct = $&track_dn_pct"
.endc
.end
