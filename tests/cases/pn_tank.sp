cuelc pn_tank: ideal tank on a cubic negative resistor, the phase-noise bench's known answer
.include ../../benches/lib/pn_impulses.spice
.temp 27

* TANK
* 2 nH with 2.56 ohm in series and 2.11 pF: 2.450 GHz, Q 12, like the coil and core
.param ind=2n cap=2.11p rser=2.56
* g1 twice the tank loss R_s C/L; g3 sets the peak to sqrt(4 (g1 - R_s C/L)/(3 g3)) = 0.5 V
.param gloss={rser*cap/ind} g1={2*gloss} g3={4*gloss/(3*0.25)}
Lt tp nl {ind}
Rt nl tn {rser}
Ct tp tn {cap}
Bneg tp tn I = -{g1}*v(tp,tn) + {g3}*v(tp,tn)*v(tp,tn)*v(tp,tn)
* DC reference for the floating tank; 1 Mohm a side is 0.07% of the tank's loss
Rdcp tp 0 1meg
Rdcn tn 0 1meg

* IMPULSES
.param pn_q=0 pn_t0=1n pn_dt=1n
Xpn tp tn cuelc_pn_impulses q={pn_q} t0={pn_t0} dt={pn_dt}

.ic v(tp)=0.25 v(tn)=-0.25

.control
setcs sourcepath = ( $sourcepath ../../benches/lib )
set num_threads=1
save v(tp) v(tn) v(nl) i(lt)
set pn_write = ( v(tp) v(tn) v(nl) lt#branch )
pn_isf 165n 1p 10n 20 10f
echo "pn_tank_param ind = 2e-9"
echo "pn_tank_param cap = 2.11e-12"
echo "pn_tank_param rser = 2.56"
echo "pn_tank_param temp = 27"
.endc
.end
