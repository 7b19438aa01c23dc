.subckt cuelc_cmp inp inn clk cmp vdd vss

* TAIL SWITCH
* on hard: a few mV at the pair sources
Xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* INPUT PAIR
* 39 um2 a side for a 0.8 mV offset sigma; L short of 0.5 um for a lower V_T at 0.7 V
Xm1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=112 l=0.35 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
Xm2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=112 l=0.35 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7

* LATCH
* minimum L for regeneration speed
Xm3 on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4 op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
* outputs to vdd while clk is low; the pair drains are not precharged (0.4 ns faster at slow-cold)
Xm7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICKBACK NEUTRALISATION
* 50 fF from clk puts back the charge the falling tail pulls through C_gs (kick 68 to 19 mV)
Xcnp clk inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcnn clk inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ISOLATION AND GATING
* An inverter on each output keeps the load independent of the SR latch's state (a NAND input
* gave 0.4 to 3 mV of offset). The latch inputs are gated by clk, because an output's dip at
* reset (charge sharing onto the pair drain) reset the latch.
Xio op vss vss vdd vdd opb sky130_fd_sc_hd__inv_1
Xin on vss vss vdd vdd onb sky130_fd_sc_hd__inv_1
Xgs onb clk vss vss vdd vdd sn sky130_fd_sc_hd__nand2_1
Xgr opb clk vss vss vdd vdd rn sky130_fd_sc_hd__nand2_1
* SR LATCH
* each side loads one buffer (balanced)
Xns sn qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xnr rn q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
Xbo q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
Xbd qb vss vss vdd vdd qbd sky130_fd_sc_hd__buf_2
* The SR latch holds at the operating point (reset phase), so start it defined rather than
* metastable until the first decision.
.ic v(q)=0

* WIRE LOADS
Cw_tail tail vss 10f
Cw_xp xp vss 8f
Cw_xn xn vss 8f
Cw_op op vss 3f
Cw_on on vss 3f
Cw_opb opb vss 2f
Cw_onb onb vss 2f
Cw_sn sn vss 2f
Cw_rn rn vss 2f
Cw_q q vss 2f
Cw_qb qb vss 2f
Cw_qbd qbd vss 1f
.ends cuelc_cmp
