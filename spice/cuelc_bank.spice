.subckt cuelc_bank tp tn k3 k2 k1 k0 vdd vss

* BIT 0
* 103 fF a side (7 um square): 42 fF differential a step with the switch's 21 fF off-state
* load; each larger square is sized so that area and edge give exactly 2, 4, 8 times at typical
Xc0p tp d0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xc0n tn s0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 54 um, 4.5 um fingers: 14 ohm on, a unit Q near 80 at 2.45 GHz
Xm0 d0 k0 s0 vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=12
+ ad=7.83 as=9.135 pd=57.48 ps=67.06
* 50 kohm holds drain and source at vdd through kb while off, at vss while on
Xi0 k0 vss vss vdd vdd kb0 sky130_fd_sc_hd__inv_1
Xr0d kb0 d0 vss sky130_fd_pr__res_high_po_0p35 l=55
Xr0s kb0 s0 vss sky130_fd_pr__res_high_po_0p35 l=55

* BIT 1
Xc1p tp d1 sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xc1n tn s1 sky130_fd_pr__cap_mim_m3_1 w=9.98 l=9.98
Xm1 d1 k1 s1 vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=24
+ ad=15.66 as=16.965 pd=114.96 ps=124.54
Xi1 k1 vss vss vdd vdd kb1 sky130_fd_sc_hd__inv_1
Xr1d kb1 d1 vss sky130_fd_pr__res_high_po_0p35 l=55
Xr1s kb1 s1 vss sky130_fd_pr__res_high_po_0p35 l=55

* BIT 2
Xc2p tp d2 sky130_fd_pr__cap_mim_m3_1 w=14.19 l=14.19
Xc2n tn s2 sky130_fd_pr__cap_mim_m3_1 w=14.19 l=14.19
Xm2 d2 k2 s2 vss sky130_fd_pr__nfet_01v8 w=216 l=0.15 nf=48
+ ad=31.32 as=32.625 pd=229.92 ps=239.5
Xi2 k2 vss vss vdd vdd kb2 sky130_fd_sc_hd__inv_1
Xr2d kb2 d2 vss sky130_fd_pr__res_high_po_0p35 l=55
Xr2s kb2 s2 vss sky130_fd_pr__res_high_po_0p35 l=55

* BIT 3
Xc3p tp d3 sky130_fd_pr__cap_mim_m3_1 w=20.14 l=20.14
Xc3n tn s3 sky130_fd_pr__cap_mim_m3_1 w=20.14 l=20.14
Xm3 d3 k3 s3 vss sky130_fd_pr__nfet_01v8 w=432 l=0.15 nf=96
+ ad=62.64 as=63.945 pd=459.84 ps=469.42
Xi3 k3 vss vss vdd vdd kb3 sky130_fd_sc_hd__inv_1
Xr3d kb3 d3 vss sky130_fd_pr__res_high_po_0p35 l=55
Xr3s kb3 s3 vss sky130_fd_pr__res_high_po_0p35 l=55
.ends cuelc_bank
