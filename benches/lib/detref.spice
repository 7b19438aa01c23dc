* IDET
* 10 uA from vdd into the detector's NMOS diode (det's sink 15 uA, rep's and thr's 120 uA each)
.subckt detref_idet out vdd
Iidet vdd out 10u
.ends detref_idet
* VBD
* 1.45 V through 1 kohm keeps det and thr above 0.7 V at slow-cold
.subckt detref_vbd out vss
Vvbd src vss 1.45
Rvbd src out 1k
.ends detref_vbd
* VTHR
* vthr - vbd sets the trip at 508.5 mV at typical (500 mV plus half a typical LSB)
.subckt detref_vthr out vss params: v=1.635
Vvthr src vss {v}
Rvthr src out 1k
.ends detref_vthr
