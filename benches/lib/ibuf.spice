* cuelc_ibuf_ref: bench reference current for the LO buffer (its own source, not shared
* with the detector). An ideal 20 uA source from vdd into the ibuf pin, with 1 Mohm in
* parallel as the output resistance of an on-chip reference.
.subckt cuelc_ibuf_ref ibuf vdd i=20u
Iref vdd ibuf {i}
Rout vdd ibuf 1meg
.ends cuelc_ibuf_ref
