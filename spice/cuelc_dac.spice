* cuelc_dac: tail current DAC of the oscillator, mirrored from the 40 uA bench reference.
* I_tail = 1.5 mA + 80 uA x (16 b4 + 8 b3 + 4 b2 + 2 b1 + b0), from 1.5 mA (code 0)
* to 3.98 mA (code 31). Every mirror device is built of units of 20 uA, one unit a
* finger of W = 4 um, L = 1.5 um (V_dsat about 0.2 V; long L for matching and output
* resistance, clear of the kit's model-bin edges at 1 and 2 um). The diode is 2 units
* (40 uA), the base leg 75, the bits 4, 8, 16, 32, 64: one instance a leg with nf
* scaled, and every total W >= 8 um so that all of them fall in one model bin.
* Each leg has a series NMOS switch between its mirror drain and the tail: the base leg
* one on en, each bit two in series (en on the tail side, then the bit), so a bit
* conducts only when b AND en. The mirror gate (iref) stays biased whatever en is, so
* enabling only closes switches and the tail is on within a few ns.
* The switches are narrow on purpose: a closed switch's channel capacitance loads the
* tail, and capacitance there lets the pair draw its current in peaks at twice the
* oscillation frequency, which raises the amplitude above the clipped-current law
* (0.67 pF on the tail gave +15% at code 16; these sizes leave 0.1 to 0.15 pF, about
* +5%). The en switches sit on the tail side so that the tail sees nearly the same
* capacitance at every code (bit switches on the tail side made the step into b4 36%
* larger than the others). Base switch 20 um (0.27 um a unit), bit switches 0.5 um a
* unit each, so a bit's two switches drop about what the base switch drops (0.23 V at
* typical, code 0) and the mirror drains sit alike. At slow-cold, code 31, the mirror
* drains sit at 0.54 V at the tail's 0.77 V trough (V_dsat 0.17 V), and at 0.36 V for a
* 0.45 V tail (current 3.4% low there).
* Charge-balanced switching: a leg that is off has its mirror drain at 0 V, the device
* in deep triode with the full channel under its gate. Closing the leg's switches lifts
* the drain to about 0.8 V and the device into saturation, which gives part of its
* channel charge (and its drain overlap charge) back to the mirror gate, about 10 pF that
* only the 40 uA diode restores (time constant about 25 ns at typical). With the tail
* held at 1.05 V the tail current overshot by 26% on enable and by 24% on the step into
* b4, and was still 99 uA off 50 ns after that step (28 mV of tank peak at typical).
* Each leg therefore has a dummy on the mirror gate: an NMOS capacitor (gate on iref,
* source and drain on node n) driven by the complement of the leg's switch signal,
* NOT(en AND b), from a small CMOS NAND (NOT(en) for the base). When the leg turns on, n
* falls to 0 V and the dummy's channel forms, taking from the gate the charge the leg
* gives back; when the leg turns off it is the other way round. Both charges scale with
* C_ox and the gate overdrive, so the balance holds across corners to a few %. Dummy
* area about 0.27 of the leg's (W = 1/8 of the leg's, L = 3.2 um against
* the leg's 1.5, inside the kit's 2 to 4 um bin), set by simulation: the dummy gives up
* its whole channel and both overlaps, the leg part of its channel and its drain overlap.
* L is set at slow-cold, where the PTAT reference runs the mirror at about 31 uA and its
* gate recovers slowest (settle bench, settle_mv at ss_1v7_m40 / ff_1v9_105: L = 3.4 um
* 3.88 / 1.15 mV, 3.2 um 2.61 / 1.96 mV, 3.0 um 3.43 / 4.05 mV; the dummy is strong at
* slow-cold and weak at fast-hot). A dummy of W/4 at L = 1.7 balanced as well but
* coupled the tail's DC moves into the gate twice as much (n sits at the tail when high,
* and the overlap is per um of W): 0.28 mV of gate for a 50 mV tail step at typical,
* 0.12 mV here (0.06 mV with no dummies).
* The NANDs run from vn, a copy of the tail through Xrn (about 1.4 kohm, no DC current)
* held by a 4 pF MIM reservoir: the on PMOS's channel and the n nodes loaded the tail
* directly in a first cut, which let the pair draw its current in sharper peaks and
* raised the peak by 7% at code 0 (3% at code 31); behind Xrn the tail sees about
* 1.4 kohm at twice the oscillation frequency (peak +0.7% at code 0 and +0.3% at code 16
* against the DAC without dummies). The b-input PMOS has 1 um for each unit of its leg,
* so n rises fast enough at slow-cold from a 1 V rail (half that PMOS left 7.4 uA after
* the 16 -> 8 step there, tail held). The reservoir sets how far vn dips when the b4
* dummy's channel charge leaves through its PMOS: with a constant reference and L = 3.4
* um dummies, the tank peak 50 ns after the 16 -> 8 step at slow-cold was still 5.3 mV
* high with 1 pF, 3.4 mV with 2 pF on about 1 kohm, 2.5 mV with 4 pF (10.7 mV without
* the dummies). The en-input PMOS and the NMOS
* stacks are smaller, since en moves only once. No gate draws static current, so the
* code law is unchanged; the PMOS n-well is on vn.
* Pins are active high at 1.8 V logic levels, driven by kit buffers at the top level.
* The switches, dummies and NAND PMOS are drawn in fingers of up to 10 um, whose gate
* RC (about 20 ps) is nothing against a code step, so their nf follows the layout.
.subckt cuelc_dac tail iref en b4 b3 b2 b1 b0 vss
* reference diode, 2 units: 40 uA
XMD iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* base leg, 75 units: 1.5 mA, switched by en
XMA da iref vss vss sky130_fd_pr__nfet_01v8 w=300 l=1.5 nf=75
+ ad=44.08 as=44.08 pd=326 ps=326
XSA tail en da vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* rail of the complement gates: the tail's DC through a poly resistor (res_high_po
* 0.69 x 2 um), held by a 4 pF MIM (44.7 x 44.7 um) that gives a b4 dummy's 0.3 pC
* with a dip of under 0.1 V (RC about 6 ns, fast against the tail's DC moves by code)
Xrn tail vn vss sky130_fd_pr__res_high_po w=0.69 l=2
Xcn vn vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* base dummy: 38 um at L = 3.2 (1/8 of the leg) in 9.5 um fingers, on na = NOT(en)
XCA na iref na vss sky130_fd_pr__nfet_01v8 w=38 l=3.2 nf=4
+ ad=5.51 as=8.265 pd=39.16 ps=58.74
* inverter on vn: PMOS pulls na up when en is low, NMOS pulls it down within about 1 ns
* when en rises (the leg's drain rises about as fast)
XPA na en vn vn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XNA na en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 0, 4 units: 80 uA
XM0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XB0 s0 b0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XE0 tail en s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 0 dummy (2 um at L = 3.2) on n0 = NOT(en AND b0); NAND: PMOS 4 / 0.5 um, NMOS 0.42 um
XC0 n0 iref n0 vss sky130_fd_pr__nfet_01v8 w=2 l=3.2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XP0b n0 b0 vn vn sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0e n0 en vn vn sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XN0b n0 b0 x0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0e x0 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1, 8 units: 160 uA
XM1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
XB1 s1 b1 d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XE1 tail en s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 1 dummy (4 um) on n1; NAND: PMOS 8 / 1 um, NMOS 0.5 um
XC1 n1 iref n1 vss sky130_fd_pr__nfet_01v8 w=4 l=3.2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1b n1 b1 vn vn sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1e n1 en vn vn sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b n1 b1 x1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1e x1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2, 16 units: 320 uA
XM2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=1.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XB2 s2 b2 d2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XE2 tail en s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 2 dummy (8 um) on n2; NAND: PMOS 16 / 2 um, NMOS 1 um
XC2 n2 iref n2 vss sky130_fd_pr__nfet_01v8 w=8 l=3.2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2b n2 b2 vn vn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XP2e n2 en vn vn sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2b n2 b2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2e x2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3, 32 units: 640 uA
XM3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=128 l=1.5 nf=32
+ ad=18.56 as=19.72 pd=137.3 ps=145.9
XB3 s3 b3 d3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XE3 tail en s3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
* bit 3 dummy (16 um) on n3; NAND: PMOS 32 / 4 um, NMOS 2 um
XC3 n3 iref n3 vss sky130_fd_pr__nfet_01v8 w=16 l=3.2 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XP3b n3 b3 vn vn sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XP3e n3 en vn vn sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3b n3 b3 x3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3e x3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 64 units: 1.28 mA
XM4 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=256 l=1.5 nf=64
+ ad=37.12 as=38.28 pd=274.6 ps=283.1
XB4 s4 b4 d4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XE4 tail en s4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
* bit 4 dummy (32 um) on n4; NAND: PMOS 64 / 8 um, NMOS 4 um (4 um in series pull n4
* and the dummy's channel down in about 1 ns)
XC4 n4 iref n4 vss sky130_fd_pr__nfet_01v8 w=32 l=3.2 nf=4
+ ad=4.64 as=6.96 pd=33.16 ps=49.74
XP4b n4 b4 vn vn sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9
XP4e n4 en vn vn sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4b n4 b4 x4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4e x4 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cuelc_dac
