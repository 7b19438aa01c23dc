cuelc function: the whole circuit with the trim logic in the loop, enable to done
* Every analog block as transistors (spice/cuelc.spice and its leaves), cuelc_trim in
* ngspice through d_cosim (build/vlng/cuelc_trim_wrap.so, `make logic-lib`). The netlist
* and its timing are in benches/lib/loop.spice: search from 100 ns, result at 600 ns.
*
* Prints: each trial code and its decision (trial_code, decision), the final code (code)
* and the fused word (fuse_data), amp_mv (differential peak at the final code), f_ghz,
* power_mw (the vdd source's average current, which holds the three reference
* currents, times vdd), and each block's supply
* current (i_core_ma through the coil's centre tap, i_det_ma, i_cmp_ma, i_buf_ma,
* i_dig_ma for the kit cells), averaged over one whole clock period at the final code
* (601 to 701 ns: one comparator evaluation and one precharge); the amplitude and
* frequency are read over 650 to 700 ns.
* Started-and-settled check: the differential peak in 650-675 ns and in 675-700 ns agree
* within 2% and exceed 100 mV, and done is high; otherwise the run is voided.

.include benches/lib/loop.spice

.control
save v(tp) v(tn) v(cmp) v(b4) v(b3) v(b2) v(b1) v(b0) v(done) v(fuse_wr)
+ v(fd4) v(fd3) v(fd2) v(fd1) v(fd0) v(vdd) v(iref) v(idet) v(ibuf) i(vdd)
+ v(xdut.vdd_tank) v(xdut.vdd_det) v(xdut.vdd_cmp) v(xdut.vdd_buf) v(xdut.vdd_dig)
+ v(xdut.det) v(xdut.thr) v(xdut.rep)
tran 5p 702n 0 5p
let vd = v(tp) - v(tn)
let vh = 0.5 * v(vdd)

* Each trial code, and the decision the logic samples at the next rise (1 ns before it).
let k = 1
while k le 5
  let ts = 100n + k * 100n - 1n
  meas tran tb4 find v(b4) at=$&ts
  meas tran tb3 find v(b3) at=$&ts
  meas tran tb2 find v(b2) at=$&ts
  meas tran tb1 find v(b1) at=$&ts
  meas tran tb0 find v(b0) at=$&ts
  meas tran tcm find v(cmp) at=$&ts
  meas tran tde find v(xdut.det) at=$&ts
  meas tran tth find v(xdut.thr) at=$&ts
  let tc = 16*(tb4 gt vh[0]) + 8*(tb3 gt vh[0]) + 4*(tb2 gt vh[0]) + 2*(tb1 gt vh[0]) + (tb0 gt vh[0])
  let td = tcm gt vh[0]
  let ddt = (tde - tth) * 1000
  echo "trial_code = $&tc"
  echo "decision = $&td"
  echo "det_minus_thr_mv = $&ddt"
  let k = k + 1
end

* Final code and fused word at the end of the run.
meas tran fb4 find v(b4) at=699n
meas tran fb3 find v(b3) at=699n
meas tran fb2 find v(b2) at=699n
meas tran fb1 find v(b1) at=699n
meas tran fb0 find v(b0) at=699n
meas tran gd4 find v(fd4) at=699n
meas tran gd3 find v(fd3) at=699n
meas tran gd2 find v(fd2) at=699n
meas tran gd1 find v(fd1) at=699n
meas tran gd0 find v(fd0) at=699n
meas tran fdone find v(done) at=699n
meas tran fwr max v(fuse_wr) from=590n to=699n
let fcode = 16*(fb4 gt vh[0]) + 8*(fb3 gt vh[0]) + 4*(fb2 gt vh[0]) + 2*(fb1 gt vh[0]) + (fb0 gt vh[0])
let fdata = 16*(gd4 gt vh[0]) + 8*(gd3 gt vh[0]) + 4*(gd2 gt vh[0]) + 2*(gd1 gt vh[0]) + (gd0 gt vh[0])
echo "code = $&fcode"
echo "fuse_data = $&fdata"

* Started and settled.
meas tran a1max max vd from=650n to=675n
meas tran a1min min vd from=650n to=675n
meas tran a2max max vd from=675n to=700n
meas tran a2min min vd from=675n to=700n
let amp1 = (a1max - a1min) / 2
let amp2 = (a2max - a2min) / 2
let drift = abs(amp2 - amp1) / amp2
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
let settled = (amp2 ge 0.1) * (drift le 0.02)
echo "settled = $&settled"
let amp_mv = amp2 * 1000
echo "amp_mv = $&amp_mv"

* Frequency over 100 periods from 650 ns.
meas tran tper trig vd val=0 rise=1 td=650n targ vd val=0 rise=101 td=650n
let f_ghz = 100 / tper / 1e9
echo "f_ghz = $&f_ghz"

* Power and each block's supply current (through the top's supply straps, 1 and 2 ohm).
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
* The reference sources (iref, idet, ibuf) draw from the same vdd node, so i(vdd) holds them.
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
* The blocks' currents and the three references (40 + 10 + 20 uA at 25 C) should add up to
* the total; the difference shows the strap readings' accuracy.
let i_sum_ma = i_core_ma + i_det_ma + i_cmp_ma + i_buf_ma + i_dig_ma
echo "i_blocks_ma = $&i_sum_ma"
.endc
.end
