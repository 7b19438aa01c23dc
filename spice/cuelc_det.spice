.subckt cuelc_det tp tn vbd vthr idet det rep thr vdd vss

* COUPLING
* 392 fF, eight times the follower's gate-side load: the gate sees 0.89 of the tank swing
Xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* rep and thr see vdd as det sees the tank's AC ground
Xccr vdd gr sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xcct vdd gt sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* GATE BIAS
* about 34 kohm: 15 ns with the coupling, so the gate mean re-centres before the next decision
Xrbp vbd gp vss sky130_fd_pr__res_high_po_0p35 l=36
Xrbn vbd gn vss sky130_fd_pr__res_high_po_0p35 l=36
Xrbr vbd gr vss sky130_fd_pr__res_high_po_0p35 l=36
Xrbt vthr gt vss sky130_fd_pr__res_high_po_0p35 l=36

* DET FOLLOWERS
* 12 um2 each for matching (sigma V_T about 1.1 mV); L = 0.5 um has the kit's smaller
* short-channel mismatch factor and keeps the gate load, and so the tank load, near 43 fF
Xmdp vdd gp det vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
Xmdn vdd gn det vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* REPLICA AND THRESHOLD FOLLOWERS
* 80 um2 each (sigma V_T about 0.4 mV); at 60 uA the width sets the density at which det - rep
* at 500 mV holds within a few mV from -40 to 105 C
Xmr vdd gr rep vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
Xmt vdd gt thr vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2

* HOLD
* 2.74 pF: det and thr shed the comparator's kick at different rates, which moved the slow-cold
* trip 11 mV at 1.35 pF
Xchd det vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37
Xchr rep vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37
Xcht thr vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* SINKS
* L = 8 um for matching and output resistance; 10 uA in, 15 uA for det, 120 uA for rep and thr.
* det falls only through its sink after the search steps the code down (16 to 8 moves det about
* 70 mV): at 7.5 uA it was still high at the next decision at 105 C, and the search ended low.
Xmb idet idet vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmsd det idet vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmsr rep idet vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
Xmst thr idet vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* WIRE LOADS
Cw_gp gp vss 4f
Cw_gn gn vss 4f
Cw_gr gr vss 8f
Cw_gt gt vss 8f
Cw_det det vss 10f
Cw_rep rep vss 15f
Cw_thr thr vss 15f
Cw_idet idet vss 10f
.ends cuelc_det
