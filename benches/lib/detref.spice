* Bench-side references for the peak detector (cuelc_det), each from its own source.
* idet: 10 uA from vdd into the detector's NMOS diode (det's sink 7.5 uA, rep's and thr's 60 uA each).
.subckt detref_idet out vdd
Iidet vdd out 10u
.ends detref_idet
* vbd: follower gate bias, 1.45 V through 1 kohm (design review R10: det and thr stay
* above 0.7 V at slow-cold).
.subckt detref_vbd out vss
Vvbd src vss 1.45
Rvbd src out 1k
.ends detref_vbd
* vthr: threshold follower gate, through 1 kohm. vthr - vbd sets thr - rep to G * 508.5 mV + offset
* at typical (500 mV plus half a typical LSB); the thr follower passes about 86% of it.
.subckt detref_vthr out vss params: v=1.639
Vvthr src vss {v}
Rvthr src out 1k
.ends detref_vthr
