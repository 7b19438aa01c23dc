cuelc hold: the code searched at 1.8 V and 25 C, fused, then held at the supply and temperature extremes
* A part is trimmed once in production, at 1.8 V and 25 C, and its code is fused; in use it
* runs at any supply from 1.7 to 1.9 V and any temperature from -40 to 105 C with that code.
* This deck runs at the corner's process (and, under mismatch, its sample), in one netlist:
*  1. the search: the whole circuit with cuelc_trim in the loop (benches/lib/loop.spice) at
*     1.8 V and 25 C, to the end of the search (700 ns); it reads the code;
*  2. the fuse: fuse_valid = 1 and fuse_code = that code, so the logic loads the code at the
*     first clk rise (100 ns) with no search; run at 1.7 V, -40 C and at 1.9 V, 105 C, 300 ns
*     each, the differential peak measured in 250-300 ns.
* Prints: code (searched), amp_search_mv (at 1.8 V, 25 C), amp_mv once for each held run
* (the row amp_hold judges each), amp_cold_mv and amp_hot_mv, and each run's settled check.
* The clock and bridge levels stay at the corner's {vdd} (the logic side's supply); only
* the macro's supply source and the temperature change between the runs.

.include benches/lib/loop.spice

.control
save v(tp) v(tn) v(b4) v(b3) v(b2) v(b1) v(b0) v(done)
let vh = 0.9

* 1. The search at 1.8 V and 25 C.
option temp=25
alter vdd dc=1.8
tran 5p 700n 0 5p
meas tran fb4 find v(b4) at=699n
meas tran fb3 find v(b3) at=699n
meas tran fb2 find v(b2) at=699n
meas tran fb1 find v(b1) at=699n
meas tran fb0 find v(b0) at=699n
meas tran fdone find v(done) at=699n
if fdone lt vh
  echo "Error: the search at 1.8 V, 25 C did not end"
end
let c4 = fb4 gt vh
let c3 = fb3 gt vh
let c2 = fb2 gt vh
let c1 = fb1 gt vh
let c0 = fb0 gt vh
let fcode = 16*c4 + 8*c3 + 4*c2 + 2*c1 + c0
echo "code = $&fcode"
set fused = "$&fcode"
let vd = v(tp) - v(tn)
meas tran s1max max vd from=650n to=675n
meas tran s1min min vd from=650n to=675n
meas tran s2max max vd from=675n to=700n
meas tran s2min min vd from=675n to=700n
let sa1 = (s1max - s1min) / 2
let sa2 = (s2max - s2min) / 2
if abs(sa2 - sa1) / sa2 gt 0.02
  echo "Error: the amplitude at the searched code did not settle"
end
let amp_search_mv = sa2 * 1000
echo "amp_search_mv = $&amp_search_mv"

* 2. The fuse: the searched code through fuse_code, fuse_valid high.
alter vfv dc=1.8
let lv = c4 * 1.8
alter vfc4 dc=$&lv
let lv = c3 * 1.8
alter vfc3 dc=$&lv
let lv = c2 * 1.8
alter vfc2 dc=$&lv
let lv = c1 * 1.8
alter vfc1 dc=$&lv
let lv = c0 * 1.8
alter vfc0 dc=$&lv

* Held runs at the cold extreme (1.7 V, -40 C) and the hot one (1.9 V, 105 C). Each tran
* makes a new plot, so what must outlive it is a shell variable ($fused, $sv, $st, $nm).
foreach sv 1.7 1.9
  if $sv lt 1.8
    set st = -40
    set nm = amp_cold_mv
  else
    set st = 105
    set nm = amp_hot_mv
  end
  option temp=$st
  alter vdd dc=$sv
  tran 5p 300n 0 5p
  meas tran hb4 find v(b4) at=299n
  meas tran hb3 find v(b3) at=299n
  meas tran hb2 find v(b2) at=299n
  meas tran hb1 find v(b1) at=299n
  meas tran hb0 find v(b0) at=299n
  let hcode = 16*(hb4 gt 0.9) + 8*(hb3 gt 0.9) + 4*(hb2 gt 0.9) + 2*(hb1 gt 0.9) + (hb0 gt 0.9)
  if hcode ne $fused
    echo "Error: the held code $&hcode is not the fused code $fused"
  end
  let vd = v(tp) - v(tn)
  meas tran h1max max vd from=200n to=250n
  meas tran h1min min vd from=200n to=250n
  meas tran h2max max vd from=250n to=300n
  meas tran h2min min vd from=250n to=300n
  let ha1 = (h1max - h1min) / 2
  let ha2 = (h2max - h2min) / 2
  if ha2 lt 0.1
    echo "Error: the oscillator did not start at $sv V, $st C"
  end
  if abs(ha2 - ha1) / ha2 gt 0.02
    echo "Error: the amplitude did not settle at $sv V, $st C"
  end
  let amp_mv = ha2 * 1000
  echo "held_code = $&hcode"
  echo "amp_mv = $&amp_mv"
  echo "$nm = $&amp_mv"
end
.endc
.end
