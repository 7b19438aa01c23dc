.subckt cuelc_var tp tn vtune vss

* GATE TAPS
* The lvt varactor's C-V step is centred near +0.3 V gate to well (0.15 V at ff, 0.4 V at ss),
* so a gate at vtune over wells at vss would finish the step by vtune 0.6 V. Two gate groups
* on 0.5 and 0.15 of vtune spread it over 0.4 to 1.3 V at every corner. 100 kohm in all.
Xrt2 vtune t2 vss sky130_fd_pr__res_high_po_0p35 l=55
Xrt1 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=38.5
Xrt0 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=16.5

* LOW GROUP
* gates on 0.15 vtune: the step's foot at tt, its middle at ff
* 1 x 0.18 um fingers for the least gate and well resistance (Q about 12 at the step's middle)
* coupling about a third of the varactor's largest C lifts the group's Q above 50
Xc1p tp w1p sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
Xc1n tn w1n sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2
Xv1p t1 w1p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=3400
Xv1n t1 w1n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=3400
* wells to vss through 3.2 kohm, 20 ns with the coupling and varactor
Xr1p w1p vss vss sky130_fd_pr__res_high_po_0p35 l=3.5
Xr1n w1n vss vss sky130_fd_pr__res_high_po_0p35 l=3.5

* HIGH GROUP
* gates on 0.5 vtune: the step's middle at tt and ss
Xc2p tp w2p sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
Xc2n tn w2n sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
Xv2p t2 w2p vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=1000
Xv2n t2 w2n vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 vm=1000
Xr2p w2p vss vss sky130_fd_pr__res_high_po_0p35 l=9
Xr2n w2n vss vss sky130_fd_pr__res_high_po_0p35 l=9
.ends cuelc_var
