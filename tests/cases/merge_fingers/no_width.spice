* a MOSFET line with no w
.subckt cuelc_core tp tn tail vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 l=0.15
.ends cuelc_core
