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
* Pins are active high at 1.8 V logic levels, driven by kit buffers at the top level.
.subckt cuelc_dac tail iref en b4 b3 b2 b1 b0 vss
* reference diode, 2 units: 40 uA
XMD iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* base leg, 75 units: 1.5 mA, switched by en
XMA da iref vss vss sky130_fd_pr__nfet_01v8 w=300 l=1.5 nf=75
+ ad=44.08 as=44.08 pd=326 ps=326
XSA tail en da vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.16 ps=31.74
* bit 0, 4 units: 80 uA
XM0 d0 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=1.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XB0 s0 b0 d0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XE0 tail en s0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, 8 units: 160 uA
XM1 d1 iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=1.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
XB1 s1 b1 d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XE1 tail en s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 2, 16 units: 320 uA
XM2 d2 iref vss vss sky130_fd_pr__nfet_01v8 w=64 l=1.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
XB2 s2 b2 d2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XE2 tail en s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* bit 3, 32 units: 640 uA
XM3 d3 iref vss vss sky130_fd_pr__nfet_01v8 w=128 l=1.5 nf=32
+ ad=18.56 as=19.72 pd=137.3 ps=145.9
XB3 s3 b3 d3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XE3 tail en s3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* bit 4, 64 units: 1.28 mA
XM4 d4 iref vss vss sky130_fd_pr__nfet_01v8 w=256 l=1.5 nf=64
+ ad=37.12 as=38.28 pd=274.6 ps=283.1
XB4 s4 b4 d4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
XE4 tail en s4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
* estimated wire load: mirror gate line across the unit array, about 300 um of met1
Cw_iref iref vss 40f
* estimated wire load: tail bus over the switch row, about 150 um of met2
Cw_tail tail vss 25f
* estimated wire load: en line to every leg's en switch, about 200 um of met1
Cw_en en vss 25f
* estimated wire load: each mirror drain to its switch (short, in the leg)
Cw_da da vss 6f
Cw_d0 d0 vss 1f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 3f
Cw_d3 d3 vss 4f
Cw_d4 d4 vss 5f
* estimated wire load: node between the two series switches of each bit
Cw_s0 s0 vss 1f
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_s3 s3 vss 2f
Cw_s4 s4 vss 2f
.ends cuelc_dac
