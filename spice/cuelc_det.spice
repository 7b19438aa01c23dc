* cuelc_det: full-wave source-follower peak detector with replica zero and threshold follower.
* The tank (tp, tn, centred at vdd) is AC-coupled by MIM caps into the gates of two NMOS
* followers that share the hold node det; the gates sit at vbd (about 1.45 V) through kit poly.
* det - rep = G * V_diff + offset (G about 0.33 here); the comparator compares det with thr.
* rep (gate at vbd) and thr (gate at vthr) copy the det path: the same coupling C (to vdd, the
* tank's AC ground), the same gate resistor, the same hold capacitor and the same sink current,
* so droop, vbd noise and comparator kickback are common mode on det, rep and thr. The rep and
* thr followers are half the width of one det follower: at 5 uA they run near the density the
* det followers reach at the peak of a 500 mV drive, which cancels most of the temperature and
* process term of the peak-detection offset at the target (chosen by simulation over W ratios
* 1/4, 1/2, 1 at the three corners; 1/2 gave the least reading error).
* Bias: idet (10 uA) into an NMOS diode, mirrored 1:2 into the three hold sinks (5 uA each).
* Tank load per side: Cc = 98 fF in series with about 18 fF of gate, resistor and wire: about
* 15 fF on each tank node (the tank has about 4.2 pF per side): 0.4% of the tank C.
.subckt cuelc_det tp tn vbd vthr idet det rep thr vdd vss

* ---- coupling: MIM 7 um x 7 um = 98 fF, about five times the gate-side load: the gate sees
* about 85% of the tank swing, and the +-11.5% MIM corners move that ratio by under 2%
Xccp tp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xccn tn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xccr vdd gr sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xcct vdd gt sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- gate bias: 0.35 um high_po, l = 54 um, about 51 kohm; with 116 fF a 6 ns time constant:
* 0.1% amplitude loss at 2.45 GHz, and the gate mean re-centres well inside the 50 ns settling
Xrbp vbd gp vss sky130_fd_pr__res_high_po_0p35 l=54
Xrbn vbd gn vss sky130_fd_pr__res_high_po_0p35 l=54
Xrbr vbd gr vss sky130_fd_pr__res_high_po_0p35 l=54
Xrbt vthr gt vss sky130_fd_pr__res_high_po_0p35 l=54

* ---- followers: L = 0.3 um (less threshold roll-off across corners than minimum L; L = 0.5
* loses gain to gate C). det: W = 8 um (2 x 4 um) each, so V_GS stays low enough that det
* is >= 0.7 V at slow-cold with a 300 mV drive. Body at vss.
Xmdp vdd gp det vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmdn vdd gn det vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* replica and threshold followers: W = 4 um, the density of a det follower near its peak
Xmr vdd gr rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmt vdd gt thr vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- hold: MIM 26 um x 26 um = 1.35 pF each; 5 uA between the peaks (a half period, 204 ps)
* droops under 0.8 mV; the hold settles to an LSB step in a few ns
Xchd det vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xchr rep vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xcht thr vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ---- bias mirror: diode W = 2 um, sinks W = 1 um, L = 2 um: 5 uA each from idet = 10 uA;
* V_ov about 0.25 V; V_ds >= 0.7 V at every corner (det, rep, thr) keeps the sinks saturated;
* long L for output resistance and matching
Xmb idet idet vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmsd det idet vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsr rep idet vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmst thr idet vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_gr gr vss 2f
Cw_gt gt vss 2f
Cw_det det vss 10f
Cw_rep rep vss 10f
Cw_thr thr vss 10f
Cw_idet idet vss 10f
.ends cuelc_det
