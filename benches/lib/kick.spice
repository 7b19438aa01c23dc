* cuelc_kick: the seeded start-up kick, a random current into the tank (tp to tn).
* A symmetric oscillator whose pair is enabled in common mode has no differential seed,
* and ngspice's devices are silent in transient, so without this source it does not
* start (or starts from round-off). The source stands in for the tank's own noise:
* .noise of the oscillator at typical, code 0, en = 1 (coil, MIM, pair, 75 fF of
* next-stage load a side), output v(tp,tn), input a current source across tp-tn, gives an
* input-referred current density of 12.4 pA/rtHz at 2.45 GHz (6.6 pA/rtHz with the pair
* off, which is sqrt(4kT/370 ohm): the coil's loss alone; total 43 uV rms across the tank).
* A held Gaussian sequence of step TS and deviation sigma has a one-sided density of
* 2*sigma^2*TS below 1/TS, so sigma = 12.4p/sqrt(2*10p) = 2.78 uA with TS = 10 ps
* (flat within 0.1% at 2.45 GHz). trrandom draws from ngspice's seeded generator
* (.option seed, set per run), so every run repeats; trnoise cannot be seeded.
* sigma is a parameter only so that the startup bench can show a run without the kick.
.subckt cuelc_kick tp tn sigma=2.78u
Ikick tn tp dc 0 trrandom(2 10p 0 {sigma} 0)
.ends cuelc_kick
