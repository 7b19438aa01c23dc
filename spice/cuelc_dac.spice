.subckt cuelc_dac tail iref en b4 b3 b2 b1 b0 vss
* REFERENCE DIODE
* 2 units of 20 uA (4 / 1.5 um fingers): 40 uA
XMD iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
* BASE LEG
* 75 units: 1.5 mA; narrow switch, because tail capacitance raises the amplitude
XMA da iref vss vss sky130_fd_pr__nfet_01v8 w=300 l=1.5 nf=75
+ ad=44.08 as=44.08 pd=326 ps=326
XSA tail en da vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* COMPLEMENT RAIL
* the tail's DC through a poly resistor (res_high_po
* 0.69 x 2 um), held by a 4 pF MIM (44.7 x 44.7 um) that gives a b4 dummy's 0.3 pC
* with a dip of under 0.1 V (RC about 6 ns, fast against the tail's DC moves by code)
Xrn tail vn vss sky130_fd_pr__res_high_po w=0.69 l=2
Xcn vn vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* CHARGE-BALANCING DUMMIES
* base dummy: 1/8 of the leg at L = 3.2 um, on na = NOT(en); L balances at slow-cold
XCA na iref na vss sky130_fd_pr__nfet_01v8 w=38 l=3.2 nf=4
+ ad=5.51 as=8.265 pd=39.16 ps=58.74
* inverter on vn: PMOS pulls na up when en is low, NMOS pulls it down within about 1 ns
* when en rises (the leg's drain rises about as fast)
XPA na en vn vn sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XNA na en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* BIT LEGS
* bit 0, 4 units: 80 uA; en switch on the tail side, so the tail C is the same at every code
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
