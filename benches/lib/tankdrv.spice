* TANK DRIVE
* 360 ohm, 2 nH and 2.11 pF differential, resonant at 2.45 GHz: the peak of v(tp) - v(tn) is amp
.subckt tankdrv tp tn vdd params: amp=0.5
Itank tn tp sin(0 {amp/360} 2.45g 0 0 0)
Rtp tp vdd 180
Rtn tn vdd 180
Ltp tp vdd 1n
Ltn tn vdd 1n
Ctank tp tn 2.11p
.ends tankdrv
