cuelc pn_tank: ideal tank on a cubic negative resistor, the phase-noise bench's known answer
.include ../../benches/lib/pn_impulses.spice
.temp 27

* TANK
* 2 nH with 0.616 ohm in series and 2.11 pF: 2.450 GHz, Q 50. The series loss turns Gamma
* by about 1/Q, so Q is higher than the coil's to keep Gamma a plain cosine.
.param ind=2n cap=2.11p rser=0.616 peak=0.5
* g1 four times the tank loss R_s C/L; g3 for the peak, from peak^2 = 4 (g1 - R_s C/L)/(3 g3)
.param gloss={rser*cap/ind} g1={4*gloss} g3={4*(g1 - gloss)/(3*peak*peak)}
Lt tp nl {ind}
Rt nl tn {rser}
Ct tp tn {cap}
Bneg tp tn I = -{g1}*v(tp,tn) + {g3}*v(tp,tn)*v(tp,tn)*v(tp,tn)
* DC reference for the floating tank; 1 Mohm a side is 0.3% of the tank's loss
Rdcp tp 0 1meg
Rdcn tn 0 1meg

* SUPPLY
* 1 mA from 1.8 V, the power that the figure of merit reads
Vsup vdd 0 1.8
Vsense vdd load 0
Rload load 0 1.8k

* IMPULSES
.param pn_q=0 pn_t0=1n pn_dt=1n
Xpn tp tn cuelc_pn_impulses q={pn_q} t0={pn_t0} dt={pn_dt}

.ic v(tp)=0.25 v(tn)=-0.25

.control
setcs sourcepath = ( $sourcepath benches/lib )
set num_threads=1
set pn_write = ( v(tp) v(tn) v(nl) lt#branch vsense#branch )
pn_isf 165n 2p 10n 20 10f
.endc
.end
