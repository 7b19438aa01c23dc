cuelc hold_channel: the code searched at 1.8 V and 25 C, fused, held at the extremes, then corrected at the channels by the logic in the loop

.include benches/lib/loop.spice

.control
setcs sourcepath = ( $sourcepath $ROOT/benches/lib )
* option works only in the deck's own lines, never inside a script, so every step that sets
* the temperature is written out here; a reset before each later tran gives the logic a
* fresh start
let vh = 0.9
let hold_offset = 0
let hold_band = 0
let hold_channel = 0
let hold_fused = 0
let failures = 0
let c4 = 0
let c3 = 0
let c2 = 0
let c1 = 0
let c0 = 0
let lv = 0
let fcode = -1
let amp_search_mv = -1

* BAND MAPS AT THE EXTREMES
* Taken before any tran: a .ac after a tran of this circuit found the tank at about 57 ohm
* and 80 MHz low, as if the tail were on.
let hold_f_cold = vector(16)
let hold_f_hot = vector(16)
option temp=-40
alter vdd dc=1.7
band_pick vband 2.45e9
let hold_f_cold = band_f_ac
option temp=105
alter vdd dc=1.9
band_pick vband 2.45e9
let hold_f_hot = band_f_ac

* SEARCH AT 1.8 V AND 25 C
* at the band for 2.45 GHz there, corrected once by a probe of the loop as in the
* function bench; the search's own offset from the .ac is kept for the held runs
option temp=25
alter vdd dc=1.8
band_pick vband 2.45e9
loop_probe 2.45e9
reset
save v(tp) v(tn) v(b4) v(b3) v(b2) v(b1) v(b0) v(done)
option temp=25
alter vdd dc=1.8
alter vband dc = $&band_pick_band
alter @vband[pwl] = [ 0 $&band_pick_band 1 $&band_pick_band ]
tran 5p 700n 0 5p
let vd = v(tp) - v(tn)
osc_freq vd 650n 100
if osc_hz > 0
  let hold_offset = osc_hz - band_f_ac[band_pick_band]
  let x = hold_offset/1e6
  echo "search_offset_mhz = $&x"
else
  echo "Error: no 100 periods after 650 ns in the search"
end
echo "band = $&band_pick_band"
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
let hold_fused = fcode
let vd = v(tp) - v(tn)
osc_settled vd 650n 675n 675n 700n 0.1 0.02
if osc_settled = 0
  echo "Error: the amplitude at the searched code did not start or settle"
end
let amp_search_mv = osc_amp_last * 1000
echo "amp_search_mv = $&amp_search_mv"
destroy all

* The PLL picks the band at each extreme, for 2.45 GHz with the search's offset, from the
* maps taken at the start. The clock of a held run falls at 0, so its first rise is at 50
* ns, 20 ns after the reset ends, and the fused code loads there and is held to 150 ns. The
* band for the channel is set at 145 ns, the 150 ns rise sees it, and the correction decides
* from the 250 ns rise on, one LSB a clock, while the fused code alone is read just before.
* Five rises, to 650 ns, leave room for four steps and the decision that ends them.
* Each tran makes a new plot, so what must outlive it is a shell variable or a vector made
* before the first analysis.
let hold_correct = 1
let hold_stop = 250n + 500n*hold_correct
foreach sv 1.7 1.9
  if $sv lt 1.8
    set st = -40
    set nm_amp = amp_cold_mv
    set nm_fused = fused_cold_channel_mv
    set nm_channel = channel_cold_mv
    set fch = 2.480e9
  else
    set st = 105
    set nm_amp = amp_hot_mv
    set nm_fused = fused_hot_channel_mv
    set nm_channel = channel_hot_mv
    set fch = 2.402e9
  end
  if $sv lt 1.8
    let band_f_ac = hold_f_cold
  else
    let band_f_ac = hold_f_hot
  end
  band_choose 2.45e9 $&hold_offset
  let hold_band = band_pick_band
  band_choose $fch $&hold_offset
  let hold_channel = band_pick_band

  * FUSED, FROM A FRESH START
  * A tran after another or after a .ac leaves d_cosim's logic without its clock, so the
  * circuit is reset, which undoes every alter.
  reset
  save v(tp) v(tn) v(b4) v(b3) v(b2) v(b1) v(b0) v(done)
  option temp=$st
  alter vdd dc=$sv
  alter @v.xclk.vclk[pulse] = [ $sv 0 0 100p 100p 49.9n 100n ]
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
  echo "held at $sv V, $st C: band $&hold_band for 2.45 GHz, band $&hold_channel for $fch Hz"
  alter vband dc = $&hold_band
  alter @vband[pwl] = [ 0 $&hold_band 145n $&hold_band 145.1n $&hold_channel ]
  tran 5p $&hold_stop 0 5p
  let vd = v(tp) - v(tn)

  * 2.45 GHz
  trim_code 149n 0.9 b4 b3 b2 b1 b0
  let hcode = trim_code_value
  if hcode ne hold_fused
    echo "Error: the held code $&hcode is not the fused code"
    let failures = failures + 1
  end
  osc_settled vd 100n 125n 125n 145n 0.1 0.02
  if osc_settled = 0
    echo "Error: the held code did not start or settle at $sv V, $st C"
    let failures = failures + 1
  end
  let amp_mv = osc_amp_last * 1000
  echo "held_code = $&hcode"
  echo "amp_mv = $&amp_mv"
  echo "$nm_amp = $&amp_mv"

  * FUSED CODE ALONE AT THE CHANNEL
  osc_settled vd 205n 225n 225n 249n 0.1 0.02
  if osc_settled = 0
    echo "Error: the fused code did not settle at the channel band at $sv V, $st C"
    let failures = failures + 1
  end
  let fused_mv = osc_amp_last * 1000
  echo "fused_channel_mv = $&fused_mv"
  echo "$nm_fused = $&fused_mv"

  * CHANNEL CORRECTION
  if hold_correct = 1
    meas tran cdone find v(done) at=749n
    trim_code 749n 0.9 b4 b3 b2 b1 b0
    let ccode = trim_code_value
    if cdone lt vh | ccode lt 0
      echo "Error: the channel correction did not end by 749 ns at $sv V, $st C"
      let failures = failures + 1
    end
    osc_settled vd 700n 725n 725n 750n 0.1 0.02
    if osc_settled = 0
      echo "Error: the corrected code did not settle at $sv V, $st C"
      let failures = failures + 1
    end
    osc_freq vd 700n 100
    let fc_ghz = osc_hz/1e9
    let channel_mv = osc_amp_last * 1000
    echo "channel_code = $&ccode"
    echo "channel_f_ghz = $&fc_ghz"
    echo "channel_mv = $&channel_mv"
    echo "$nm_channel = $&channel_mv"
  end
  destroy all
end
if failures > 0
  echo "Error: $&failures held runs failed"
end
.endc
.end
