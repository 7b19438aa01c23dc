* cuelc_core, extracted by Magic
.subckt cuelc_core tp tn tail vss
X0 tp tn tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X1 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X2 tp tn tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X3 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.87 ps=6.58 w=4 l=0.15
X4 tn tp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X5 tail tp tn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.87 ps=6.58 w=4 l=0.15
X6 tp vss tp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X7 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X8 tail tn tp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4
+ l=0.3
X9 tp tn sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
Cw0 tp vss 1.5e-14
Cw1 tn vss 1.25e-14
Cw2 tail vss 3.1e-15
.ends cuelc_core
