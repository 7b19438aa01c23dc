* START-UP KICK
* sigma = 12.4 pA/rtHz / sqrt(2 x 100 ps), from .noise of the tank at typical
* Each step is a breakpoint where ngspice cuts its time step, so the kick steps every 100 ps,
* not 10 ps: the whole circuit runs about twice as fast, with the same density at low
* frequency and 0.82 of it at 2.45 GHz.
.subckt cuelc_kick tp tn sigma=0.877u step=100p
Ikick tn tp dc 0 trrandom(2 {step} 0 {sigma} 0)
.ends cuelc_kick
