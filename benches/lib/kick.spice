* START-UP KICK
* sigma = 12.4 pA/rtHz / sqrt(2 x 10 ps), from .noise of the tank at typical
.subckt cuelc_kick tp tn sigma=2.78u
Ikick tn tp dc 0 trrandom(2 10p 0 {sigma} 0)
.ends cuelc_kick
