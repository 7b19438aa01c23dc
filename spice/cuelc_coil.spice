* cuelc_coil: lumped model of the centre-tapped tank coil (not a kit device; it sits
* outside the drawn core). Two halves of 0.667 nH coupled k = 0.5 give
* L_diff = 2*0.667n*(1 + 0.5) = 2.0 nH, which resonates with C_total = 2.11 pF
* differential at 2.45 GHz. Each half carries 1.28 ohm of series loss:
* Q = w*L_diff/R_diff = 30.8/2.56 = 12 at 2.45 GHz, i.e. R_p = Q^2*R_diff, about
* 370 ohm differential in parallel; R_p grows as f^2 across the cap corners. The loss is
* the coil's metal, so it carries the temperature coefficient of the kit's top metal
* (met5: tc1 = 3.5e-3/K, tc2 = -7.5e-7/K2, the kit's res_generic_m5 parameters, about
* ngspice's nominal 27 C): -22% at -40 C and +29% at 105 C, which moves R_p the other way.
* ct goes to vdd in every bench.
.subckt cuelc_coil tp tn ct
* half on tp: tp -> ct
Lp tp np 0.667n
Rp np ct 1.28 tc1=3.5e-3 tc2=-7.5e-7
* half on tn: ct -> tn, written in the direction of a differential current so that
* the positive coupling aids it (tp -> ct -> tn sees 2*(L + M) = 2.0 nH, a common-mode
* current out of ct sees 2*(L - M)/4)
Rn ct nn 1.28 tc1=3.5e-3 tc2=-7.5e-7
Ln nn tn 0.667n
Kpn Lp Ln 0.5
.ends cuelc_coil
