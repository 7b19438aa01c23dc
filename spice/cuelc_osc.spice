.subckt cuelc_osc tp tn tail vss
* pair
* W = 160 um for gm*R_L/2 = 2 at code 0, slow-cold; 4 um fingers for gate resistance
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2

* tank capacitor
* two cross-connected halves of 0.882 pF, top plate first: equal bottom-plate load on tp and tn;
* 21 um sides (21.7 before the layout) put the extracted tank back on 2.45 GHz at tt
XC1 tp tn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC2 tn tp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends cuelc_osc
