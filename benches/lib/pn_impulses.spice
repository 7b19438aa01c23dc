* ISF IMPULSES
* Sixteen charges q from centre t0, dt apart, then 2q and -q at the phases of the first two
* for the linearity check. Edges and top are 2 ps each, so the centre is 3 ps after the start.
.subckt cuelc_pn_impulses tp tn q=0 t0=1n dt=1n
Ieach tn tp pulse(0 {q/4e-12} {t0 - 3e-12} 2p 2p 2p {dt} 16)
Idouble tn tp pulse(0 {2*q/4e-12} {t0 + 16*dt - 3e-12} 2p 2p 2p {dt} 1)
Inegative tn tp pulse(0 {-q/4e-12} {t0 + 17*dt - 3e-12} 2p 2p 2p {dt} 1)
.ends cuelc_pn_impulses
