* Bench-side references for the peak detector (cuelc_det), each from its own source.
* idet: 10 uA from vdd into the detector's NMOS diode (mirrored 1:2: 5 uA in each hold sink).
.subckt detref_idet out vdd
Iidet vdd out 10u
.ends detref_idet
* vbd: follower gate bias, 1.45 V through 1 kohm (design review R10: det and thr stay
* above 0.7 V at slow-cold).
.subckt detref_vbd out vss
Vvbd src vss 1.45
Rvbd src out 1k
.ends detref_vbd
* vthr: threshold follower gate, through 1 kohm. thr - rep must equal G * V_target + offset,
* V_target = 500 mV + 8.5 mV (half a typical LSB). The detector bench at tt_1v8_25 gives
* G = 0.3365 and offset 8.3 mV, so thr - rep = 179.4 mV; the thr follower's body effect passes
* 86% of vthr - vbd, so vthr = 1.450 + 0.209 = 1.659 V (that bench then prints thr_rep_mv 179.6
* and trip_mv 509.1, the drive at which det reaches thr).
.subckt detref_vthr out vss params: v=1.659
Vvthr src vss {v}
Rvthr src out 1k
.ends detref_vthr
