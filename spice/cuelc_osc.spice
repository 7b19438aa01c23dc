.subckt cuelc_osc tp tn tail vss
* pair
* W = 160 um for gm*R_L/2 = 2 at code 0, slow-cold; 4 um fingers for gate resistance
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2

* tank capacitor
* two cross-connected halves, top plate first: equal bottom-plate load on tp and tn. The band
* bank and varactor add about 1.5 pF differential, so 9.3 um sides put 2.45 GHz at vtune
* 0.85 V nearest band 7 at tt (extracted core)
XC1 tp tn sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
XC2 tn tp sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
.ends cuelc_osc
