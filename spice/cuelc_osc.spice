* cuelc_osc: NMOS cross-coupled pair and MIM tank capacitor of the 2.45 GHz oscillator.
* The pair is sized for start-up margin at the worst corner: at code 0 (1.5 mA tail,
* 0.74 mA a side) at slow-cold each device gives gm = 13.7 mS and gds = 0.72 mS at
* L = 0.15 um; with the coil's 332 ohm at the slow-cold 2.32 GHz in parallel with 2/gds,
* R_L = 297 ohm and gm*R_L/2 = 2.0 (2.3 with the typical budget's R_L = 330 ohm).
* gm/Id is near its weak-inversion limit here: 96 um gave only 1.85, 192 um 2.08.
* Fingers of 4 um keep gate resistance and drain area low.
* The tank capacitor is two equal MIM halves cross-connected (top plate of one on tp,
* of the other on tn), so the bottom-plate parasitic loads tp and tn alike. Together
* they give 1.88 pF differential; with the pair, wiring and the next stages the tank
* holds C_total = 2.10 pF, which with the 2 nH coil sets 2.449 to 2.460 GHz at typical
* over the 32 codes.
* Junction areas follow W and nf (0.29 um diffusion ends, shared inner stripes).
.subckt cuelc_osc tp tn tail vss
* pair: W = 160 um as 40 fingers of 4 um, L = 0.15 um (gm/Id 18.5 at slow-cold)
XM1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2
XM2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.2
* tank MIM halves, c0 = top plate, c1 = bottom plate; at 2 fF/um2 each half is
* 21.7 x 21.7 um = 0.942 pF, 1.88 pF differential for the pair of halves
XC1 tp tn sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
XC2 tn tp sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
* estimated wire load: pair drains to the MIM array and the pins, about 100 um of met3/met4
Cw_tp tp vss 15f
* estimated wire load: mirror image of tp
Cw_tn tn vss 15f
* estimated wire load: common source of the pair to the DAC array, about 60 um of met1/met2
Cw_tail tail vss 12f
.ends cuelc_osc
