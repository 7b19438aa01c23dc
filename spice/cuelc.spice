.subckt cuelc vdd vss en clk b4 b3 b2 b1 b0 k3 k2 k1 k0 vtune iref idet ibuf vbd vthr lop lon cmp tp tn

* LOGIC TO DAC
* non-inverting, so the DAC sees the code and enable as driven
Xben  en vss vss vdd_dig vdd_dig en_a sky130_fd_sc_hd__buf_2
Xbb4  b4 vss vss vdd_dig vdd_dig b4_a sky130_fd_sc_hd__buf_2
Xbb3  b3 vss vss vdd_dig vdd_dig b3_a sky130_fd_sc_hd__buf_2
Xbb2  b2 vss vss vdd_dig vdd_dig b2_a sky130_fd_sc_hd__buf_2
Xbb1  b1 vss vss vdd_dig vdd_dig b1_a sky130_fd_sc_hd__buf_2
Xbb0  b0 vss vss vdd_dig vdd_dig b0_a sky130_fd_sc_hd__buf_2

* PLL BAND TO BANK
Xbk3  k3 vss vss vdd_dig vdd_dig k3_a sky130_fd_sc_hd__buf_2
Xbk2  k2 vss vss vdd_dig vdd_dig k2_a sky130_fd_sc_hd__buf_2
Xbk1  k1 vss vss vdd_dig vdd_dig k1_a sky130_fd_sc_hd__buf_2
Xbk0  k0 vss vss vdd_dig vdd_dig k0_a sky130_fd_sc_hd__buf_2

* COMPARATOR CLOCK
* The comparator evaluates in the low half of clk, between the logic's code update and
* its sample of cmp on the next rise.
Xiclk clk vss vss vdd_dig vdd_dig clkb sky130_fd_sc_hd__inv_2

* OSCILLATOR
Xcore tp tn iref en_a b4_a b3_a b2_a b1_a b0_a vss cuelc_core
Xcoil tp tn vdd_tank cuelc_coil

* BAND BANK AND VARACTOR
* beside the core until drawn into it; cuelc_tune carries the tank bus estimates
Xtune tp tn k3_a k2_a k1_a k0_a vtune vdd_tune vss cuelc_tune

* AMPLITUDE DETECTOR AND COMPARATOR
Xdet  tp tn vbd vthr idet det rep thr vdd_det vss cuelc_det
Xcmp  det thr clkb cmp vdd_cmp vss cuelc_cmp

* OUTPUT BUFFER
Xbuf  tp tn lop lon ibuf vdd_buf vss cuelc_buf

* SUPPLY STRAPS (ESTIMATED)
* Wire resistance of each block's strap; the benches read block currents through them.
Rw_tank vdd vdd_tank 1
Rw_det  vdd vdd_det  2
Rw_cmp  vdd vdd_cmp  2
Rw_buf  vdd vdd_buf  2
Rw_dig  vdd vdd_dig  2
Rw_tune vdd vdd_tune 2

* WIRE LOADS (ESTIMATED)
* about 100 um of met2 a logic line, 200 um for det and thr
Cw_en  en_a vss 10f
Cw_b4  b4_a vss 10f
Cw_b3  b3_a vss 10f
Cw_b2  b2_a vss 10f
Cw_b1  b1_a vss 10f
Cw_b0  b0_a vss 10f
Cw_k3  k3_a vss 10f
Cw_k2  k2_a vss 10f
Cw_k1  k1_a vss 10f
Cw_k0  k0_a vss 10f
Cw_clk clkb vss 10f
Cw_det det vss 20f
Cw_thr thr vss 20f
.ends cuelc
