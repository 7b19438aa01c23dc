cuelc band measurements: known answers through band_pick and band_choose in benches/lib

* IDEAL TANK
* 2 nH on 1.80 pF plus 45 fF a band step, 370 ohm: band k at 1/(2 pi sqrt(L (1.80p + k 45f)))
Ltank tp tn 2n
Ctank tp tn 1.80p
Rtank tp tn 370
Rtp tp 0 1meg
Rtn tn 0 1meg
Iac tp tn dc 0 ac 1

* IDEAL BANK
* bits of one band source, as in lib/band.spice; each switch is a conductance of 1 kS
* when its bit is 1, so .ac sees it at its operating point
Vband band_v 0 0
Bk3 k3 0 V = floor(v(band_v)/8 + 1m) - 2*floor(v(band_v)/16 + 1m)
Bk2 k2 0 V = floor(v(band_v)/4 + 1m) - 2*floor(v(band_v)/8 + 1m)
Bk1 k1 0 V = floor(v(band_v)/2 + 1m) - 2*floor(v(band_v)/4 + 1m)
Bk0 k0 0 V = floor(v(band_v) + 1m) - 2*floor(v(band_v)/2 + 1m)
B3 tp a3 I = v(tp,a3) * (1e3*v(k3) + 1e-12)
Cb3 a3 tn 360f
B2 tp a2 I = v(tp,a2) * (1e3*v(k2) + 1e-12)
Cb2 a2 tn 180f
B1 tp a1 I = v(tp,a1) * (1e3*v(k1) + 1e-12)
Cb1 a1 tn 90f
B0 tp a0 I = v(tp,a0) * (1e3*v(k0) + 1e-12)
Cb0 a0 tn 45f

.control
set numdgt = 10
set sourcepath = ( benches/lib tests/cases )
let check_passes = 0
let check_failures = 0
band_pick vband 2.45e9

* RESONANCES
* 2652.58, 2447.09, 2421.47 and 2262.13 MHz at bands 0, 7, 8 and 15
bench_check band_f_0 band_f_ac[0] 2652.58e6 0.5e6
bench_check band_f_7 band_f_ac[7] 2447.09e6 0.5e6
bench_check band_f_8 band_f_ac[8] 2421.47e6 0.5e6
bench_check band_f_15 band_f_ac[15] 2262.13e6 0.5e6

* PARALLEL RESISTANCE
* 370 ohm at every band
bench_check band_r_0 band_rl_ac[0] 370 0.5
bench_check band_r_15 band_rl_ac[15] 370 0.5

* PICKS
* 2.45 GHz is nearest band 7; a transient 30 MHz above its .ac moves the pick to band 8,
* one 30 MHz below to band 6
bench_check pick_no_offset band_pick_band 7 0.1
band_choose 2.45e9 30e6
bench_check pick_offset_up band_pick_band 8 0.1
band_choose 2.45e9 -30e6
bench_check pick_offset_down band_pick_band 6 0.1

* OFFSET FROM A TRANSIENT
* band 7 run at 2480 MHz: 32.91 MHz above its .ac, so band 8 is nearer 2.45 GHz
band_choose 2.45e9 0
band_offset 2.45e9 2480e6
bench_check offset_band band_pick_band 8 0.1
bench_check offset_moved band_moved 1 0.1
bench_check offset_hz band_offset_hz 32.91e6 0.05e6

* MISSING RESONANCE
* a tank with no resonance in the window must leave no pick
let band_f_ac = band_f_ac * 0 - 1
band_choose 2.45e9 0
bench_check no_resonance_no_pick band_pick_band -1 0.1

if check_failures = 0 & check_passes = 13
  echo "band_measures: PASS"
else
  echo "band_measures: FAIL"
end
.endc
.end
