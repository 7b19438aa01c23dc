* TANK BUS (ESTIMATED)
* From the pair's tp/tn tracks to the middle of the bank and varactor beside it, about 40 um
* of met4 8 um wide: 5 squares at 47 mohm with the via3 stacks, 0.3 ohm; 1 nH/mm, 0.04 nH.
.subckt cuelc_tune_bus core tank
Rbus core mid 0.3
Lbus mid tank 0.04n
.ends cuelc_tune_bus

.subckt cuelc_tune tp tn k3 k2 k1 k0 vtune vdd vss
Xbusp tp tpt cuelc_tune_bus
Xbusn tn tnt cuelc_tune_bus
Xbank tpt tnt k3 k2 k1 k0 vdd vss cuelc_bank
Xvar  tpt tnt vtune vss cuelc_var
.ends cuelc_tune
