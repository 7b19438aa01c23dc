cuelc hold: the code searched at 1.8 V and 25 C, fused, then held at the supply and temperature extremes

.include benches/lib/loop.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
save v(tp) v(tn) v(b4) v(b3) v(b2) v(b1) v(b0) v(done)
let vh = 0.9

* SEARCH AT 1.8 V AND 25 C
option temp=25
alter vdd dc=1.8
tran 5p 700n 0 5p
meas tran fdone find v(done) at=699n
if fdone lt vh
  echo "Error: the search at 1.8 V, 25 C did not end"
end
trim_code 699n 0.9 b4 b3 b2 b1 b0
let fcode = trim_code_value
let c4 = trim_code_bits[0]
let c3 = trim_code_bits[1]
let c2 = trim_code_bits[2]
let c1 = trim_code_bits[3]
let c0 = trim_code_bits[4]
if fcode lt 0
  echo "Error: the searched code has no clear level"
end
echo "code = $&fcode"
set fused = "$&fcode"
let vd = v(tp) - v(tn)
osc_settled vd 650n 675n 675n 700n 0.1 0.02
if osc_settled = 0
  echo "Error: the amplitude at the searched code did not start or settle"
end
let amp_search_mv = osc_amp_last * 1000
echo "amp_search_mv = $&amp_search_mv"

* FUSE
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

* HELD AT THE COLD AND HOT EXTREMES
* Each tran makes a new plot, so what must outlive it is a shell variable.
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
  trim_code 299n 0.9 b4 b3 b2 b1 b0
  let hcode = trim_code_value
  if hcode ne $fused
    echo "Error: the held code $&hcode is not the fused code $fused"
  end
  let vd = v(tp) - v(tn)
  osc_settled vd 200n 250n 250n 300n 0.1 0.02
  if osc_amp_last lt 0.1
    echo "Error: the oscillator did not start at $sv V, $st C"
  end
  if osc_drift gt 0.02
    echo "Error: the amplitude did not settle at $sv V, $st C"
  end
  let amp_mv = osc_amp_last * 1000
  echo "held_code = $&hcode"
  echo "amp_mv = $&amp_mv"
  echo "$nm = $&amp_mv"
end
.endc
.end
