cuelc comparator bench: offset and decision time at the ends of the input range
* cuelc_cmp clocked as in the top: the 10 MHz system clock through 50 ohm, then the kit
* inverter (clkb), so it evaluates at 50, 150 ns (clkb rises). Each input comes from a bench
* source through 1 kohm onto 1.35 pF, the detector's hold capacitor.
* Levels: common mode 0.7 V and 1.2 V, the ends of the range that det and thr must stay in at
* every corner (design review R10; the detector bench prints det and thr at each corner).
* Offset: inp fixed at the level, inn bisected over +-10 mV in 12 steps (5 uV), one evaluation
* each; offset_mv = inp - inn at the trip, the larger in magnitude of the two levels.
* Decision time: inp - inn = offset + 0.5 mV for the first evaluation (cmp 0 -> 1) and
* offset - 0.5 mV for the second (cmp 1 -> 0), from clk (clkb) at vdd/2 to cmp at vdd/2;
* tdec_ns is the worst of the four.

.include lib/clk.spice

.param cm=0.7
.param dv=0
.param dv2=0
.csparam vdd_c={vdd}

Vdd vdd 0 {vdd}
* inp fixed at the level; inn = level - dv, switched to level - dv2 at 110 ns (during reset)
Vp sp 0 {cm}
Vn sn 0 pwl(0 {cm-dv} 110n {cm-dv} 111n {cm-dv2})
Rp sp inp 1k
Rn sn inn 1k
Chold_p inp 0 1.35p
Chold_n inn 0 1.35p

Xclk clk 0 clk10m
Xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xcmp inp inn clkb cmp vdd 0 cuelc_cmp
* next stage: the logic's input, estimated as 5 fF
Cload_cmp cmp 0 5f

.control
save v(cmp) v(clkb)
let vh = vdd_c / 2
let lo = 0
let hi = 0
let mid = 0
let k = 0
let offs = vector(2)
let tdec = vector(4)
let j = 0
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
    tran 20p 60n 0 20p
    let qv = -99
    meas tran qv find v(cmp) at=58n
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
  * the bisection must have closed inside its range
  if abs(offs[j]) > 9.9m
    echo "Error: comparator offset outside +-10 mV at level $lv V"
  end
  let dva = offs[j] + 0.5m
  let dvb = offs[j] - 0.5m
  alterparam dv = $&dva
  alterparam dv2 = $&dvb
  reset
  tran 10p 200n 0 10p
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
let offset_lo_mv = offs[0] * 1000
let offset_hi_mv = offs[1] * 1000
let offset_mv = offset_lo_mv
if abs(offset_hi_mv) > abs(offset_lo_mv)
  let offset_mv = offset_hi_mv
end
let tdec_lo_ns = vecmax(tdec[0,1]) * 1e9
let tdec_hi_ns = vecmax(tdec[2,3]) * 1e9
let tdec_ns = vecmax(tdec) * 1e9
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_mv = $&offset_mv"
echo "tdec_lo_ns = $&tdec_lo_ns"
echo "tdec_hi_ns = $&tdec_hi_ns"
echo "tdec_ns = $&tdec_ns"
.endc
.end
