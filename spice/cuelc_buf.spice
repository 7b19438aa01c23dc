* cuelc_buf: LO output buffer. Differential common-source NMOS pair, AC-coupled from the
* tank, poly-resistor loads, tail mirrored from its own reference ibuf (20 uA, R5).
* Drives the mixer-input model (per side 2 x nfet_01v8 10/0.15 gates + 20 fF of wire).
* With 500 mV differential peak in the tank the pair switches almost fully, so the output
* is set by I_tail x R_L (1.0 mA x 0.73 kohm), not by gm, and holds well above 400 mV
* differential peak at lop/lon over process, supply and temperature (buf bench: 577 mV
* at ff_1v9_105, 669 mV at tt_1v8_25, 757 mV at ss_1v7_m40); small-signal gain 2.1.
* Tank load: Cc (133 fF MIM) in series with the pair's gate, 32 fF and 12.6 kohm a side
* at 2.45 GHz (.ac, typical): under 1% of the tank's 4.2 pF a side, and 25 kohm
* differential against the tank's 360 ohm. MIM bottom plates (c1) on the tank side.
* Bias from ibuf alone (no self-biased loop): ibuf flows through Rbg into the diode Mbd,
* so vbn = Vgs(Mbd) (0.83 V) biases the tail and the ibuf pin, vbn + 20 uA x Rbg (1.28 V),
* biases the gates; the pair's source then sits at 0.40 V, the tail's Vds.
* Supply current 1.0 mA including ibuf, 1.8 mW at 1.8 V (power budget: 16 mW for the
* macro, 9.4 mW of it the core).
* Ports: tp tn (tank), lop lon (to the mixer), ibuf (reference current in), vdd, vss.

.subckt cuelc_buf tp tn lop lon ibuf vdd vss

* AC coupling, 8 x 8 um MIM = 133 fF: 490 ohm at 2.45 GHz against the gate's
* 1.4 kohm (Cgs plus Miller Cgd), so about 75% of the tank swing reaches the gates
Xccp gp tp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xccn gn tn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* gate bias resistors, res_high_po 0.69 x 40 um, about 21 kohm: corner
* 1/(2 pi R C) = 45 MHz, far below 2.45 GHz, and 40x the coupling reactance
Xrgp ibuf gp vss sky130_fd_pr__res_high_po w=0.69 l=40
Xrgn ibuf gn vss sky130_fd_pr__res_high_po w=0.69 l=40

* pair: W 20 um (4 fingers of 5 um), L 0.15: Vov about 0.15 V at 0.5 mA, so the
* 370 mV differential gate swing switches it, with Cgs about 25 fF
Xmp lop gp vs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
Xmn lon gn vs vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74

* loads, res_high_po 2.85 x 5 um, 0.73 kohm with its heads: output common mode
* vdd - 0.39 V; pole with the mixer's gates and the drains near 3 GHz
Xrlp vdd lop vss sky130_fd_pr__res_high_po w=2.85 l=5
Xrln vdd lon vss sky130_fd_pr__res_high_po w=2.85 l=5

* tail: 50 fingers of the diode's 2 um (same finger width, same L 0.5 for output
* resistance): 1.0 mA from 20 uA
Xmt vs vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50
+ ad=14.5 as=15.08 pd=114.5 ps=119.08

* bias: ibuf pin -> Rbg (res_high_po 0.69 x 46 um, about 23 kohm) -> diode (W 2 um, L 0.5)
Xrbg ibuf vbn vss sky130_fd_pr__res_high_po w=0.69 l=46
Xmbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads on the internal nets
Cw_gp gp vss 3f
Cw_gn gn vss 3f
Cw_vs vs vss 8f
Cw_vbn vbn vss 5f
.ends cuelc_buf
