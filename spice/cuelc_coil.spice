.subckt cuelc_coil tp tn ct

* HALF ON TP
* 0.667 nH, k = 0.5: 2.0 nH differential
Lp tp np 0.667n
* 1.28 ohm: Q 12 at 2.45 GHz; top-metal temperature coefficient
Rp np ct 1.28 tc1=3.5e-3 tc2=-7.5e-7

* HALF ON TN
* Written from ct to tn, so a differential current sees the mutual inductance aiding.
Rn ct nn 1.28 tc1=3.5e-3 tc2=-7.5e-7
Ln nn tn 0.667n

Kpn Lp Ln 0.5
.ends cuelc_coil
