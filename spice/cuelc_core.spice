* cuelc_core: the drawn core of the oscillator, the cross-coupled pair with its MIM tank
* (cuelc_osc) on the tail current DAC (cuelc_dac). The coil is outside, on tp, tn and
* its centre tap at vdd. iref takes the 40 uA reference into the DAC's diode; en and
* b4..b0 are active high from kit buffers.
.include cuelc_osc.spice
.include cuelc_dac.spice
.subckt cuelc_core tp tn iref en b4 b3 b2 b1 b0 vss
Xosc tp tn tail vss cuelc_osc
Xdac tail iref en b4 b3 b2 b1 b0 vss cuelc_dac
.ends cuelc_core
