* cuelc_loop: the whole circuit in its bench, with the trim logic in the loop (bench only).
* .included by the function and hold decks, which hold the analyses.
*
* - the top cell cuelc, every analog block as transistors;
* - cuelc_trim (rtl/cuelc_trim.sv) through d_cosim, built by `make logic-lib`; XSPICE
*   bridges only between the logic and the kit cells at the top's pins (b4..b0 into the
*   kit buffers, clk and cmp from kit cells), with their delays and edges set;
* - the bench references (iref 40 uA, idet, ibuf, vbd, vthr), each from its own source;
* - the 10 MHz clock through 50 ohm with 100 ps edges, rising at 100 ns and every 100 ns;
* - en from the system: a 100 ps edge at 10 ns through 50 ohm into the top's kit buffer;
* - the seeded start-up kick into the tank, and the mixer-input model on lop/lon.
*
* Timing: rst_n rises at 30 ns; start is high from 50 ns to 250 ns and is seen at the
* 100 ns rise, which sets the first trial code 10000; each later rise samples cmp and sets
* the next trial; the sixth rise (600 ns) ends the search with the result on b4..b0 and
* fuse_data, and fuse_wr high for one cycle. The analysis decks measure from 650 ns.
* fuse_valid and fuse_code are DC sources (Vfv, Vfc4..Vfc0) that the hold deck alters.

.include spice/cuelc.spice
.include benches/lib/iref.spice
.include benches/lib/detref.spice
.include benches/lib/ibuf.spice
.include benches/lib/clk.spice
.include benches/lib/kick.spice
.include benches/lib/mixer.spice

Vdd vdd 0 {vdd}

* Device under test.
Xdut vdd 0 en clk b4 b3 b2 b1 b0 iref idet ibuf vbd vthr lop lon cmp tp tn cuelc

* References, each from its own source.
Xiref iref vdd cuelc_iref
Xidet idet vdd detref_idet
Xibuf ibuf vdd cuelc_ibuf_ref
Xvbd  vbd 0 detref_vbd
Xvthr vthr 0 detref_vthr

* System enable and clock, through 50 ohm with 100 ps edges.
Ven ens 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren ens en 50
Xclk clk 0 clk10m

* Start-up kick and the next stage's load.
Xkick tp tn cuelc_kick
Vmid vmid 0 {vdd/2}
Xmix lop lon vmid 0 cuelc_mixer_in

* Logic-side controls (system side of the trim logic).
Vrst rst_n 0 pulse(0 {vdd} 30n 100p 100p 1 2)
Vstart start 0 pulse(0 {vdd} 50n 100p 100p 200n 1)
Vfv  fuse_valid 0 0
Vfc4 fc4 0 0
Vfc3 fc3 0 0
Vfc2 fc2 0 0
Vfc1 fc1 0 0
Vfc0 fc0 0 0

* The trim logic. din = {clk, rst_n, start, cmp, fuse_valid, fuse_code[4:0]},
* dout = {code[4:0], busy, done, fuse_wr, fuse_data[4:0]}; the first node of a bracket
* list is the vector's MSB (rtl/cuelc_trim_wrap.v; tests/cases/trim_bitorder.sp shows it).
.model trim_a2d adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
Atrim_in [clk rst_n start cmp fuse_valid fc4 fc3 fc2 fc1 fc0]
+ [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] trim_a2d
.model trim_sv d_cosim simulation="$ROOT/build/vlng/cuelc_trim_wrap.so" delay=100p
Atrim [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0] trim_sv
.model trim_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Atrim_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0]
+ [b4 b3 b2 b1 b0 busy done fuse_wr fd4 fd3 fd2 fd1 fd0] trim_d2a
