cuelc comparator bench: offset and decision time at the ends of the input range
.param cm=0.7
.param dv=0
.param dv2=0
.csparam vdd_c={vdd}

Vdd vdd 0 {vdd}

* INPUTS
* inn moves from level - dv to level - dv2 at 70 ns, while the comparator is in reset
Vp sp 0 {cm}
Vn sn 0 pwl(0 {cm-dv} 70n {cm-dv} 71n {cm-dv2})
Rp sp inp 1k
Rn sn inn 1k
* detector hold capacitors
Chold_p inp 0 1.35p
Chold_n inn 0 1.35p

* COMPARATOR AS IN THE TOP
* As lib/clk.spice with the first fall at 10 ns. Every run starts in reset from its operating
* point, so the 40 ns of reset cut from the library clock's first phase change no figure.
Vclk clk_s 0 pulse({vdd} 0 10n 100p 100p 49.9n 100n)
Rclk clk_s clk 50
Xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xcmp inp inn clkb cmp vdd 0 cuelc_cmp
Cload_cmp cmp 0 5f ; logic input, estimated

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
save v(cmp) v(clkb)
let vh = vdd_c / 2
let lo = 0
let hi = 0
let mid = 0
let k = 0
let offs = vector(2)
let tdec = vector(4)
let j = 0

* OFFSET BY BISECTION, THEN DECISION TIME
* ends of the range that det and thr stay in
foreach lv 0.7 1.2
  alterparam cm = $lv
  let lo = -10m
  let hi = 10m
  let k = 0
  while k < 12
    let mid = (lo + hi) / 2
    alterparam dv = $&mid
    alterparam dv2 = $&mid
    reset
    tran 20p 20n 0 20p
    let qv = -99
    meas tran qv find v(cmp) at=18n
    if qv = -99
      echo "Error: no comparator output at level $lv V"
    end
    if qv > vh
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let offs[j] = (lo + hi) / 2
  if abs(offs[j]) > 9.9m
    echo "Error: comparator offset outside +-10 mV at level $lv V"
  end

  * 0.5 mV of overdrive, up then down
  let dva = offs[j] + 0.5m
  let dvb = offs[j] - 0.5m
  alterparam dv = $&dva
  alterparam dv2 = $&dvb
  reset
  tran 10p 120n 0 10p
  let t1 = -1
  let t2 = -1
  meas tran t1 trig v(clkb) val=$&vh rise=1 targ v(cmp) val=$&vh rise=1
  meas tran t2 trig v(clkb) val=$&vh rise=2 targ v(cmp) val=$&vh fall=1
  if t1 < 0
    echo "Error: cmp did not rise at the first evaluation, level $lv V"
  end
  if t2 < 0
    echo "Error: cmp did not fall at the second evaluation, level $lv V"
  end
  let tdec[2*j] = t1
  let tdec[2*j+1] = t2
  let j = j + 1
end

* WORST OF THE LEVELS
let offset_lo_mv = offs[0] * 1000
let offset_hi_mv = offs[1] * 1000
let offset_size = abs(offs)
let offset_zero = offs * 0
osc_worst offset_size offset_zero
let offset_mv = offs[osc_worst_index] * 1000
let tdec_zero = tdec * 0
osc_worst tdec tdec_zero
let tdec_ns = osc_worst * 1e9
if tdec_ns < 0
  echo "Error: a decision time is missing"
end
let tdec_lo_ns = vecmax(tdec[0,1]) * 1e9
let tdec_hi_ns = vecmax(tdec[2,3]) * 1e9
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_mv = $&offset_mv"
echo "tdec_lo_ns = $&tdec_lo_ns"
echo "tdec_hi_ns = $&tdec_hi_ns"
echo "tdec_ns = $&tdec_ns"
.endc
.end
