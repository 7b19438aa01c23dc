* BAND CODE
* One source carries the band code, so alter steps all four bits without a reset.
.subckt cuelc_band band_v k3 k2 k1 k0 vdd vss
Bk3 s3 vss V = v(vdd,vss) * (floor(v(band_v,vss)/8 + 1m) - 2*floor(v(band_v,vss)/16 + 1m))
Bk2 s2 vss V = v(vdd,vss) * (floor(v(band_v,vss)/4 + 1m) - 2*floor(v(band_v,vss)/8 + 1m))
Bk1 s1 vss V = v(vdd,vss) * (floor(v(band_v,vss)/2 + 1m) - 2*floor(v(band_v,vss)/4 + 1m))
Bk0 s0 vss V = v(vdd,vss) * (floor(v(band_v,vss) + 1m) - 2*floor(v(band_v,vss)/2 + 1m))
Xd3 s3 k3 vdd vss cuelc_drv
Xd2 s2 k2 vdd vss cuelc_drv
Xd1 s1 k1 vdd vss cuelc_drv
Xd0 s0 k0 vdd vss cuelc_drv
.ends cuelc_band

* TUNING VOLTAGE
* vss-referenced source through the loop filter's output impedance: its 1 kohm series
* resistor and 10 pF shunt capacitor
.subckt cuelc_vtune vtune vss v=0.85
Vsrc a vss {v}
Rlf a vtune 1k
Clf vtune vss 10p
.ends cuelc_vtune
