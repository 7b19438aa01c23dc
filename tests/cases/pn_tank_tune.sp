cuelc pn_tank_tune: the ideal tank with a lossy capacitor behind two 0 V probes, the --tune known answer
.include ../../benches/lib/pn_impulses.spice
.temp 27

* TANK
* The tank of pn_tank.sp with 0.5 pF of its capacitance moved into a lossy capacitor: 11 ohm
* in series give it about the coil's parallel loss, so the probes' share is one half.
.param ind=2n cap=1.61p rser=0.616 cx=0.5p rx=11 peak=0.5
* parallel conductance of the lossy capacitor at 2.452 GHz (w0): w0^2 Cx^2 Rx / (1 + (w0 Cx Rx)^2)
.param w0=15.407e9 wx={w0*cx*rx} gx={w0*w0*cx*cx*rx/(1 + wx*wx)}
.param gloss={rser*(cap + cx)/ind + gx} g1={4*gloss} g3={4*(g1 - gloss)/(3*peak*peak)}
Lt tp nl {ind}
Rt nl tn {rser}
Ct tp tn {cap}
Bneg tp tn I = -{g1}*v(tp,tn) + {g3}*v(tp,tn)*v(tp,tn)*v(tp,tn)
* DC reference for the floating tank
Rdcp tp 0 1meg
Rdcn tn 0 1meg

* LOSSY CAPACITOR
Vprp tp tpx 0
Vprn tn tnx 0
Cx tpx mx {cx}
Rx mx tnx {rx}

* SUPPLY
Vsup vdd 0 1.8
Vsense vdd load 0
Rload load 0 1.8k

* IMPULSES
.param pn_q=0 pn_t0=1n pn_dt=1n
Xpn tp tn cuelc_pn_impulses q={pn_q} t0={pn_t0} dt={pn_dt}

.ic v(tp)=0.25 v(tn)=-0.25

.control
setcs sourcepath = ( $sourcepath ../benches/lib )
set num_threads=1
set pn_write = ( v(tp) v(tn) v(nl) lt#branch vsense#branch vprp#branch vprn#branch )
pn_isf 165n 2p 10n 20 10f
.endc
.end
