* cuelc: 2.45 GHz NMOS cross-coupled LC oscillator macro with amplitude trim (top level).
*
* The blocks of architecture "Blocks": the drawn core (pair, tank, tail DAC), the lumped
* coil, the peak detector, the StrongARM comparator and the output buffer, joined as the
* block diagram shows. Kit standard cells sit between the trim logic and the DAC:
* non-inverting buffers for en and b4..b0, so the DAC sees the code and the enable as the
* logic drives them (review R6), and one inverter that makes clkb for the comparator, so
* the comparator evaluates in the low half of clk while the logic changes the code on the
* rise and samples cmp on the next rise (review R1).
*
* Ports: vdd vss; en (system enable); clk (trim clock); b4..b0 (tail code from the trim
* logic); iref idet ibuf (bench reference currents in); vbd vthr (bench reference voltages);
* lop lon (buffer outputs to the mixer); cmp (comparator decision); tp tn (tank, for probes).
* This file is .included by decks and is not a listed cell: the leaves are.

.subckt cuelc vdd vss en clk b4 b3 b2 b1 b0 iref idet ibuf vbd vthr lop lon cmp tp tn

* Kit buffers, logic -> DAC. buf_2 drives the DAC's switch gates (a few um of gate each)
* with an edge well under 1 ns; the tail settles in the 50 ns the search allows.
Xben  en vss vss vdd_dig vdd_dig en_a sky130_fd_sc_hd__buf_2
Xbb4  b4 vss vss vdd_dig vdd_dig b4_a sky130_fd_sc_hd__buf_2
Xbb3  b3 vss vss vdd_dig vdd_dig b3_a sky130_fd_sc_hd__buf_2
Xbb2  b2 vss vss vdd_dig vdd_dig b2_a sky130_fd_sc_hd__buf_2
Xbb1  b1 vss vss vdd_dig vdd_dig b1_a sky130_fd_sc_hd__buf_2
Xbb0  b0 vss vss vdd_dig vdd_dig b0_a sky130_fd_sc_hd__buf_2
* Kit inverter, clk -> clkb: the comparator is clocked on the opposite phase of the logic.
Xiclk clk vss vss vdd_dig vdd_dig clkb sky130_fd_sc_hd__inv_2

* Oscillator core (pair, tank, tail DAC) and the coil, centre tap at vdd.
Xcore tp tn iref en_a b4_a b3_a b2_a b1_a b0_a vss cuelc_core
Xcoil tp tn vdd_tank cuelc_coil

* Amplitude detector and comparator: cmp = 1 when det > thr (amplitude above target).
Xdet  tp tn vbd vthr idet det rep thr vdd_det vss cuelc_det
Xcmp  det thr clkb cmp vdd_cmp vss cuelc_cmp

* Output buffer to the mixer.
Xbuf  tp tn lop lon ibuf vdd_buf vss cuelc_buf

* Supply routes: one strap from the vdd pin to each block, estimated at 1 ohm for the tank's
* wide centre-tap strap and 2 ohm for the others (a few hundred um of met3/met4). They are the
* wire's resistance, and the benches read each block's supply current through them.
Rw_tank vdd vdd_tank 1
Rw_det  vdd vdd_det  2
Rw_cmp  vdd vdd_cmp  2
Rw_buf  vdd vdd_buf  2
Rw_dig  vdd vdd_dig  2

* Estimated wire loads of the top-level routes (about 100 um of met2 each at 0.1 fF/um
* for the logic lines, 200 um for det/thr to the comparator).
Cw_en  en_a vss 10f
Cw_b4  b4_a vss 10f
Cw_b3  b3_a vss 10f
Cw_b2  b2_a vss 10f
Cw_b1  b1_a vss 10f
Cw_b0  b0_a vss 10f
Cw_clk clkb vss 10f
Cw_det det vss 20f
Cw_thr thr vss 20f
.ends cuelc
