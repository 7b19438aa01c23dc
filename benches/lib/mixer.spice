* MIXER INPUT
* two switch gates a side, drain and source at the signal bias through 500 ohm
.subckt cuelc_mixer_in lop lon vmid vss
* lop side
Xm1 d1 lop s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm2 d2 lop s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rd1 d1 vmid 500
Rs1 s1 vmid 500
Rd2 d2 vmid 500
Rs2 s2 vmid 500
Cw_lop lop vss 20f
* lon side
Xm3 d3 lon s3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm4 d4 lon s4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rd3 d3 vmid 500
Rs3 s3 vmid 500
Rd4 d4 vmid 500
Rs4 s4 vmid 500
Cw_lon lon vss 20f
.ends cuelc_mixer_in
