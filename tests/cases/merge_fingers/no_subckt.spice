* fingers but no subcircuit
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
