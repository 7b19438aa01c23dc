* START-UP KICK
* sigma = 12.4 pA/rtHz / sqrt(2 x 10 ps), from .noise of the tank at typical
.subckt cuelc_kick tp tn sigma=2.78u step=10p
Ikick tn tp dc 0 trrandom(2 {step} 0 {sigma} 0)
.ends cuelc_kick
