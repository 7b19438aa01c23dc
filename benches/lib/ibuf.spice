* BUFFER REFERENCE
* 1 Mohm as an on-chip reference's output resistance
.subckt cuelc_ibuf_ref ibuf vdd i=20u
Iref vdd ibuf {i}
Rout vdd ibuf 1meg
.ends cuelc_ibuf_ref
