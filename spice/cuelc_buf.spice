.subckt cuelc_buf tp tn lop lon ibuf vdd vss

* AC COUPLING
* 133 fF: 490 ohm at 2.45 GHz against 1.4 kohm of gate
Xccp gp tp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xccn gn tn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* GATE BIAS
* 21 kohm, corner 45 MHz
Xrgp ibuf gp vss sky130_fd_pr__res_high_po w=0.69 l=40
Xrgn ibuf gn vss sky130_fd_pr__res_high_po w=0.69 l=40

* PAIR
* Vov 0.15 V at 0.5 mA: the 370 mV gate swing switches it fully
Xmp lop gp vs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
Xmn lon gn vs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* LOADS
* 0.73 kohm: swing I_tail x R_L, pole near 3 GHz with the mixer gates
Xrlp vdd lop vss sky130_fd_pr__res_high_po w=2.85 l=5
Xrln vdd lon vss sky130_fd_pr__res_high_po w=2.85 l=5

* TAIL
* 50 x 20 uA; the diode's 2 um finger, so both see one narrow-width threshold
Xmt vs vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50
+ ad=14.5 as=15.08 pd=114.5 ps=119.08

* BIAS
* 23 kohm lifts the gate bias 0.46 V above the diode
Xrbg ibuf vbn vss sky130_fd_pr__res_high_po w=0.69 l=46
Xmbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS (ESTIMATED)
Cw_gp gp vss 3f
Cw_gn gn vss 3f
Cw_vs vs vss 8f
Cw_vbn vbn vss 5f
.ends cuelc_buf
