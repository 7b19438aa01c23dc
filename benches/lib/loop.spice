.include spice/cuelc_tune.spice
.include spice/cuelc.spice
.include benches/lib/iref.spice
.include benches/lib/detref.spice
.include benches/lib/ibuf.spice
.include benches/lib/clk.spice
.include benches/lib/kick.spice
.include benches/lib/mixer.spice
.include benches/lib/band.spice

Vdd vdd 0 {vdd}

* DEVICE UNDER TEST
Xdut vdd 0 en clk b4 b3 b2 b1 b0 k3 k2 k1 k0 vtune iref idet ibuf vbd vthr lop lon cmp tp tn cuelc

* REFERENCES
Xiref iref vdd cuelc_iref
Xidet idet vdd detref_idet
Xibuf ibuf vdd cuelc_ibuf_ref
Xvbd  vbd 0 detref_vbd
Xvthr vthr 0 detref_vthr

* ENABLE AND CLOCK
Ven ens 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren ens en 50
Xclk clk 0 clk10m

* BAND AND TUNING VOLTAGE
* band_pick alters vband's dc level, a transient its pwl; Iac is the .ac probe of the tank and
* is zero in every transient
Vband band_v 0 dc 0 pwl(0 0 1 0)
Xband band_v k3 k2 k1 k0 vdd 0 cuelc_band
Xvtune vtune 0 cuelc_vtune
Iac tp tn dc 0 ac 1

* KICK AND MIXER LOAD
Xkick tp tn cuelc_kick
Vmid vmid 0 {vdd/2}
Xmix lop lon vmid 0 cuelc_mixer_in

* LOGIC CONTROLS
* reset at 30 ns, start seen at the 100 ns rise
Vrst rst_n 0 pulse(0 {vdd} 30n 100p 100p 1 2)
Vstart start 0 pulse(0 {vdd} 50n 100p 100p 200n 1)
* fuse inputs, altered by the hold deck
Vfv  fuse_valid 0 0
Vfc4 fc4 0 0
Vfc3 fc3 0 0
Vfc2 fc2 0 0
Vfc1 fc1 0 0
Vfc0 fc0 0 0

* TRIM LOGIC
* The first node of a d_cosim bracket list is the vector's MSB.
.model trim_a2d adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
Atrim_in [clk rst_n start cmp fuse_valid fc4 fc3 fc2 fc1 fc0 k3 k2 k1 k0]
+ [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_k3 d_k2 d_k1 d_k0] trim_a2d
.model trim_sv d_cosim simulation="$ROOT/build/vlng/cuelc_trim_wrap.so" delay=100p
Atrim [d_clk d_rst_n d_start d_cmp d_fv d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_k3 d_k2 d_k1 d_k0]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0] trim_sv
.model trim_d2a dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
Atrim_out [d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_fwr d_fd4 d_fd3 d_fd2 d_fd1 d_fd0]
+ [b4 b3 b2 b1 b0 busy done fuse_wr fd4 fd3 fd2 fd1 fd0] trim_d2a
