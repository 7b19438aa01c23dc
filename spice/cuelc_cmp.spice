* cuelc_cmp: StrongARM latch comparator with a clock-gated NAND SR latch and a kit output buffer.
* Evaluates while clk is high (the top drives clk with clkb from a kit inverter, so the decision
* falls after the system clock's fall); resets (outputs to vdd) while clk is low,
* when the SR latch holds the last decision. cmp = 1 when inp > inn (amplitude above target).
* NMOS input pair, so the input common mode (det and thr, 0.7 to 1.2 V at every corner) needs
* only one V_GS above the tail's small V_ds. The pair is wide and long for offset (sigma target
* 0.8 mV: W*L = 39 um2 a side, about 0.76 mV from the kit's 3.4 mV*um V_T mismatch); at 0.7 V
* and slow-cold it runs near threshold, which sets the decision time (1.81 ns simulated there).
* The pair drains are not precharged: they reset to vdd - V_T through the latch NMOS, so the
* outputs start to fall as soon as the tail turns on (0.4 ns faster at 0.7 V, slow-cold, in simulation).
.subckt cuelc_cmp inp inn clk cmp vdd vss

* ---- tail switch: W = 16 um (4 x 4 um), minimum L; on hard, a few mV at the pair sources
Xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* ---- input pair: W = 112 um (28 x 4 um), L = 0.35 um, W*L = 39 um2 a side for offset; L short
* of 0.5 um for a lower V_T at the 0.7 V common mode
Xm1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=112 l=0.35 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
Xm2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=112 l=0.35 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7

* ---- cross-coupled latch: NMOS 2 um, PMOS 3 um, minimum L for regeneration speed
Xm3 on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm4 op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- reset: precharge the outputs to vdd while clk is low (no memory of the last decision; the
* pair drains follow to vdd - V_T through m3, m4); 1 um each, reset well inside the half period
Xm7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- kickback neutralisation: at evaluation the tail falls by about CM - V_T (0.4 V) and pulls
* both inputs down through the pair's C_gs (about 220 fF a side); 50 fF from clk (rising 1.8 V)
* to each input puts back most of that charge (simulated with a 1.15 pF hold on det, eval kick
* 68 -> 19 mV at typical). Common mode on det and thr; MIM 5 um x 5 um.
Xcnp clk inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcnn clk inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- isolation and gating: each StrongARM output drives one kit inverter, whose input C does not
* depend on the SR latch's state (a NAND input's C does, through its stack: 0.4 to 3 mV of
* offset seen when the outputs drove the latch directly). The latch inputs are gated by clk:
* at reset an output that had stayed high dips when its latch NMOS opens onto the discharged
* pair drain (charge sharing, about 100 fF onto 10 fF); ungated, that dip reset the latch.
Xio op vss vss vdd vdd opb sky130_fd_sc_hd__inv_1
Xin on vss vss vdd vdd onb sky130_fd_sc_hd__inv_1
Xgs onb clk vss vss vdd vdd sn sky130_fd_sc_hd__nand2_1
Xgr opb clk vss vss vdd vdd rn sky130_fd_sc_hd__nand2_1
* ---- SR latch: on falls when inp > inn and, while clk is high, sets q; op falls and resets it.
* sn = rn = 1 while clk is low: hold. Each latch side loads one buffer (balanced).
Xns sn qb vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
Xnr rn q vss vss vdd vdd qb sky130_fd_sc_hd__nand2_1
Xbo q vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2
Xbd qb vss vss vdd vdd qbd sky130_fd_sc_hd__buf_2
* defined start: the SR latch is bistable and both its inputs are high at the operating point
* (reset phase); without this the operating point leaves it metastable until the first decision
.ic v(q)=0

* ---- estimated wire loads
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
