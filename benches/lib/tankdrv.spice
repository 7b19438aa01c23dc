* tankdrv: the tank seen from the detector: the coil's parallel loss (360 ohm differential),
* its 2 nH (two 1 nH halves to the centre tap at vdd) and 2.11 pF differential, resonant at
* 2.45 GHz, driven by a 2.45 GHz differential current of peak amp/360 ohm: at resonance the
* differential peak v(tp) - v(tn) is amp (volts), centred at vdd. Source impedance is the
* tank's own, so the detector's load (a few fF a side) detunes and loads it as on chip.
.subckt tankdrv tp tn vdd params: amp=0.5
Itank tn tp sin(0 {amp/360} 2.45g 0 0 0)
Rtp tp vdd 180
Rtn tn vdd 180
Ltp tp vdd 1n
Ltn tn vdd 1n
Ctank tp tn 2.11p
.ends tankdrv
