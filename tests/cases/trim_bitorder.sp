cuelc_trim through d_cosim: bit order, trial sequence, fuse write, bypass, reset and band correction

* The comparator is scripted as cmp = (code > thr), latched on the clk fall like the
* StrongARM on clkb. thr = 12.5 ends the first search at 12, thr = 19.5 the second at 19,
* which reads 25 if the bits were reversed. After a reset a third search ends at 12, and two
* band changes move the threshold to 14.5 and then 11.5, so the correction steps up to 15 and
* back to 14, then down to 11.

* BENCH SOURCES
Vclk   clk   0 PULSE(0 1.8 50n 100p 100p 49.9n 100n)
* rst_n: low to 120 ns; low again from 2420 to 2520 ns (asynchronous reset in mid-search)
Vrst   rst_n 0 PWL(0 0 120n 0 120.1n 1.8 2420n 1.8 2420.1n 0 2520n 0 2520.1n 1.8)
* start pulses: seen at the rises at 250, 1050, 1950 (ignored: bypass), 2250 and 2650 ns
Vstart start 0 PWL(0 0 220n 0 220.1n 1.8 320n 1.8 320.1n 0
+                  1020n 0 1020.1n 1.8 1120n 1.8 1120.1n 0
+                  1920n 0 1920.1n 1.8 2020n 1.8 2020.1n 0
+                  2220n 0 2220.1n 1.8 2320n 1.8 2320.1n 0
+                  2620n 0 2620.1n 1.8 2720n 1.8 2720.1n 0)
* fuse_valid high from 1820 to 2200 ns with fuse_code = 00011
Vfv    fv    0 PWL(0 0 1820n 0 1820.1n 1.8 2200n 1.8 2200.1n 0)
Vfc4   fc4   0 0
Vfc3   fc3   0 0
Vfc2   fc2   0 0
Vfc1   fc1   0 1.8
Vfc0   fc0   0 1.8
* band k3..k0: 0000, then 0100 at 3220 ns and 0001 at 3820 ns
Vk3    k3    0 0
Vk2    k2    0 PWL(0 0 3220n 0 3220.1n 1.8 3820n 1.8 3820.1n 0)
Vk1    k1    0 0
Vk0    k0    0 PWL(0 0 3820n 0 3820.1n 1.8)
* comparator threshold in code units
Vthr   thr   0 PWL(0 12.5 1000n 12.5 1000.1n 19.5 2500n 19.5 2500.1n 12.5
+                  3220n 12.5 3220.1n 14.5 3820n 14.5 3820.1n 11.5)

* ANALOG TO DIGITAL
.model a2d adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
Aa2d [clk rst_n start cmpa fv fc4 fc3 fc2 fc1 fc0 k3 k2 k1 k0]
+    [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_k3 d_k2 d_k1 d_k0] a2d

* THE LOGIC
* d_cosim lists each vector MSB first: din {clk rst_n start cmp fuse_valid fuse_code band},
* dout {code busy done fuse_wr fuse_data}.
.model trim d_cosim simulation="build/vlng/cuelc_trim_wrap.so" delay=100p
Atrim [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_k3 d_k2 d_k1 d_k0]
+     [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0] trim

* DIGITAL TO ANALOG, 0 / 1.8 V
.model d2a dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
Ad2a [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0]
+    [c4 c3 c2 c1 c0 busy done fwr fd4 fd3 fd2 fd1 fd0] d2a

* SCRIPTED COMPARATOR
Bcode codev 0 V = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / 1.8
Bfd   fdv   0 V = (16*v(fd4) + 8*v(fd3) + 4*v(fd2) + 2*v(fd1) + v(fd0)) / 1.8
Bcmp  cmpraw 0 V = v(codev) > v(thr) ? 1.8 : 0
Aa2dc [cmpraw] [d_cmpraw] a2d
.model inv d_inverter(rise_delay=50p fall_delay=50p input_load=1f)
Aclkb d_clk d_clkb inv
.model latch d_dff(clk_delay=200p set_delay=200p reset_delay=200p ic=0
+                  rise_delay=100p fall_delay=100p data_load=1f clk_load=1f)
Acmpl d_cmpraw d_clkb NULL NULL d_cmpq NULL latch
Ad2ac [d_cmpq] [cmpa] d2a

.control
set noaskquit
tran 0.5n 4400n

let fails = 0
let nchk = 0

* KNOWN OUTPUTS DURING AND AFTER RESET, BEFORE ANY START
foreach tt 100n 200n
  let vc = -1
  let vb = -1
  let vd = -1
  let vw = -1
  let vf = -1
  meas tran vc find v(codev) at=$tt
  meas tran vb find v(busy) at=$tt
  meas tran vd find v(done) at=$tt
  meas tran vw find v(fwr) at=$tt
  meas tran vf find v(fdv) at=$tt
  let nchk = nchk + 1
  if abs(vc) < 0.1 & vb < 0.2 & vd < 0.2 & vw < 0.2 & abs(vf) < 0.1
    echo "PASS reset t = $tt: code = $&vc busy = $&vb done = $&vd fuse_wr = $&vw fuse_data = $&vf"
  else
    echo "FAIL reset t = $tt: code = $&vc busy = $&vb done = $&vd fuse_wr = $&vw fuse_data = $&vf (want all 0)"
    let fails = fails + 1
  end
end

* TWO SEARCHES
* search 1 (thr 12.5): rises 350..750 decide b4..b0; expected trials 16 8 12 14 13 -> 12
* search 2 (thr 19.5): rises 1150..1550 decide b4..b0; expected trials 16 24 20 18 19 -> 19
compose ts values 340n 440n 540n 640n 740n 1140n 1240n 1340n 1440n 1540n
compose ecode values 16 8 12 14 13 16 24 20 18 19
compose ecmp values 1 0 0 1 1 0 1 1 0 0
let k = 0
while k < 10
  let tk = ts[k]
  let ec = ecode[k]
  let ep = ecmp[k]
  let vc = -1
  let vp = -1
  meas tran vc find v(codev) at=$&tk
  meas tran vp find v(cmpa) at=$&tk
  let dec = vp gt 0.9
  let tn = tk * 1e9
  let nchk = nchk + 1
  if abs(vc - ec) < 0.1 & abs(dec - ep) < 0.1
    echo "PASS trial t = $&tn ns: code = $&vc cmp = $&dec (want $&ec, $&ep)"
  else
    echo "FAIL trial t = $&tn ns: code = $&vc cmp = $&dec (want $&ec, $&ep)"
    let fails = fails + 1
  end
  let k = k + 1
end

* RESULTS
compose tr values 840n 1640n
compose tw values 800n 1600n
compose eres values 12 19
let k = 0
while k < 2
  let tk = tr[k]
  let tp = tw[k]
  let tb = tw[k] - 60n
  let ta = tw[k] + 100n
  let ec = eres[k]
  let vc = -1
  let vf = -1
  let vd = -1
  let vb = -1
  let vb0 = -1
  let vw = -1
  let vw0 = -1
  let vw1 = -1
  meas tran vc find v(codev) at=$&tk
  meas tran vf find v(fdv) at=$&tk
  meas tran vd find v(done) at=$&tk
  meas tran vb find v(busy) at=$&tk
  meas tran vb0 find v(busy) at=$&tb
  meas tran vw find v(fwr) at=$&tp
  meas tran vw0 find v(fwr) at=$&tb
  meas tran vw1 find v(fwr) at=$&ta
  let nchk = nchk + 1
  if abs(vc - ec) < 0.1 & abs(vf - ec) < 0.1 & vd > 1.6 & vb < 0.2 & vb0 > 1.6
    echo "PASS result: code = $&vc fuse_data = $&vf done = $&vd busy = $&vb (busy before = $&vb0) want $&ec"
  else
    echo "FAIL result: code = $&vc fuse_data = $&vf done = $&vd busy = $&vb (busy before = $&vb0) want $&ec"
    let fails = fails + 1
  end
  let nchk = nchk + 1
  if vw0 < 0.2 & vw > 1.6 & vw1 < 0.2
    echo "PASS fuse_wr one cycle: before $&vw0, after the last rise $&vw, one cycle on $&vw1"
  else
    echo "FAIL fuse_wr one cycle: before $&vw0, after the last rise $&vw, one cycle on $&vw1"
    let fails = fails + 1
  end
  let k = k + 1
end

* a new search clears done
let vd = -1
meas tran vd find v(done) at=1100n
let nchk = nchk + 1
if vd < 0.2
  echo "PASS done cleared by the second start: done = $&vd"
else
  echo "FAIL done cleared by the second start: done = $&vd"
  let fails = fails + 1
end

* FUSE_VALID BYPASS
let vc = -1
let vd = -1
let vb = -1
let vc2 = -1
let vb2 = -1
let vf2 = -1
let wmax = -1
meas tran vc find v(codev) at=1900n
meas tran vd find v(done) at=1900n
meas tran vb find v(busy) at=1900n
meas tran vc2 find v(codev) at=2100n
meas tran vb2 find v(busy) at=2100n
meas tran vf2 find v(fdv) at=2100n
meas tran wmax max v(fwr) from=1700n to=2200n
let nchk = nchk + 1
if abs(vc - 3) < 0.1 & vd > 1.6 & vb < 0.2 & abs(vc2 - 3) < 0.1 & vb2 < 0.2 & abs(vf2 - 19) < 0.1 & wmax < 0.2
  echo "PASS bypass: code = $&vc done = $&vd busy = $&vb; after a start code = $&vc2 busy = $&vb2; fuse_data = $&vf2, fuse_wr max $&wmax"
else
  echo "FAIL bypass: code = $&vc done = $&vd busy = $&vb; after a start code = $&vc2 busy = $&vb2; fuse_data = $&vf2, fuse_wr max $&wmax (want 3 1.8 0 3 0 19 0)"
  let fails = fails + 1
end

* ASYNCHRONOUS RESET IN MID-SEARCH
let vc0 = -1
let vb0 = -1
let vc = -1
let vb = -1
let vd = -1
let vw = -1
let vf = -1
meas tran vc0 find v(codev) at=2410n
meas tran vb0 find v(busy) at=2410n
meas tran vc find v(codev) at=2440n
meas tran vb find v(busy) at=2440n
meas tran vd find v(done) at=2440n
meas tran vw find v(fwr) at=2440n
meas tran vf find v(fdv) at=2440n
let nchk = nchk + 1
if abs(vc0 - 24) < 0.1 & vb0 > 1.6 & abs(vc) < 0.1 & vb < 0.2 & vd < 0.2 & vw < 0.2 & abs(vf) < 0.1
  echo "PASS async reset: before code = $&vc0 busy = $&vb0; after code = $&vc busy = $&vb done = $&vd fuse_wr = $&vw fuse_data = $&vf"
else
  echo "FAIL async reset: before code = $&vc0 busy = $&vb0; after code = $&vc busy = $&vb done = $&vd fuse_wr = $&vw fuse_data = $&vf (want 24 1.8, then all 0)"
  let fails = fails + 1
end

* BAND CORRECTION
* The rise after each band change registers it; each later rise acts on the decision made at
* the fall before it, one code a clock.
compose ts values 3240n 3340n 3440n 3540n 3640n 3740n 3940n 4040n 4140n 4240n 4340n
compose ecode values 12 12 13 14 15 14 14 13 12 11 11
compose ebusy values 0 1 1 1 1 0 1 1 1 1 0
let k = 0
while k < 11
  let tk = ts[k]
  let ec = ecode[k]
  let eb = ebusy[k]
  let vc = -1
  let vb = -1
  let vd = -1
  meas tran vc find v(codev) at=$&tk
  meas tran vb find v(busy) at=$&tk
  meas tran vd find v(done) at=$&tk
  let db = vb gt 0.9
  let dd = vd gt 0.9
  let tn = tk * 1e9
  let nchk = nchk + 1
  if abs(vc - ec) < 0.1 & abs(db - eb) < 0.1 & abs(dd + eb - 1) < 0.1
    echo "PASS correction t = $&tn ns: code = $&vc busy = $&db done = $&dd (want $&ec, busy $&eb)"
  else
    echo "FAIL correction t = $&tn ns: code = $&vc busy = $&db done = $&dd (want $&ec, busy $&eb)"
    let fails = fails + 1
  end
  let k = k + 1
end

* the corrections write no fuse and keep fuse_data
let vf = -1
let wmax = -1
meas tran vf find v(fdv) at=4340n
meas tran wmax max v(fwr) from=3260n to=4400n
let nchk = nchk + 1
if abs(vf - 12) < 0.1 & wmax < 0.2
  echo "PASS corrections: fuse_data = $&vf, fuse_wr max $&wmax"
else
  echo "FAIL corrections: fuse_data = $&vf, fuse_wr max $&wmax (want 12, 0)"
  let fails = fails + 1
end

echo "checks = $&nchk failures = $&fails"
if fails = 0 & nchk = 31
  echo "trim_bitorder: PASS"
else
  echo "trim_bitorder: FAIL"
end
.endc
.end
