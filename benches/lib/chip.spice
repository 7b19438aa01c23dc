* WHOLE CIRCUIT FOR THE TRIM AND MODEL BENCHES
* Every run of one sample simulates this netlist unchanged, so ngspice draws the same
* mismatch in every run; analyses change only the parameters below.
.param code=0 en_lvl=1 vbd_v=1.45 iref_add=0 vthr_v=1.635 clk_fall=50n
.param vic=0 vtk=1.8 det_ic=0.7
.param band=0 vtune_v=0.85

Vdd vdd 0 {vdd}

* DEVICE UNDER TEST
Xdut vdd 0 en clk b4 b3 b2 b1 b0 k3 k2 k1 k0 vtune iref idet ibuf vbd vthr lop lon cmp tp tn cuelc

* REFERENCES
* iref_add steps the DAC's diode current for its V_GS at a second current
Xiref iref vdd cuelc_iref
Iiref_add vdd iref {iref_add}
Xidet idet vdd detref_idet
Xibuf ibuf vdd cuelc_ibuf_ref
Vvbd vbd_src 0 {vbd_v}
Rvbd vbd_src vbd 1k
Xvthr vthr 0 detref_vthr v={vthr_v}

* CODE AND ENABLE
* one source carries the code, so a .dc sweep steps all 32 codes
Vcode code_v 0 {code}
Bb4 b4_s 0 V = {vdd} * (floor(v(code_v)/16 + 1m) - 2*floor(v(code_v)/32 + 1m))
Bb3 b3_s 0 V = {vdd} * (floor(v(code_v)/8 + 1m) - 2*floor(v(code_v)/16 + 1m))
Bb2 b2_s 0 V = {vdd} * (floor(v(code_v)/4 + 1m) - 2*floor(v(code_v)/8 + 1m))
Bb1 b1_s 0 V = {vdd} * (floor(v(code_v)/2 + 1m) - 2*floor(v(code_v)/4 + 1m))
Bb0 b0_s 0 V = {vdd} * (floor(v(code_v) + 1m) - 2*floor(v(code_v)/2 + 1m))
Xd4 b4_s b4 vdd 0 cuelc_drv
Xd3 b3_s b3 vdd 0 cuelc_drv
Xd2 b2_s b2 vdd 0 cuelc_drv
Xd1 b1_s b1 vdd 0 cuelc_drv
Xd0 b0_s b0 vdd 0 cuelc_drv
Ven en_s 0 {en_lvl*vdd}
Xden en_s en vdd 0 cuelc_drv

* BAND AND TUNING VOLTAGE
* one source carries the band, so alter steps it in a .ac without a reset
Vband band_v 0 {band}
Xband band_v k3 k2 k1 k0 vdd 0 cuelc_band
Xvtune vtune 0 cuelc_vtune v={vtune_v}

* CLOCK, KICK AND LOADS
* as lib/clk.spice, with the first fall at clk_fall
Vclk clk_s 0 pulse({vdd} 0 {clk_fall} 100p 100p 49.9n 100n)
Rclk clk_s clk 50
Xkick tp tn cuelc_kick
Iac tp tn dc 0 ac 1
Vmid vmid 0 {vdd/2}
Xmix lop lon vmid 0 cuelc_mixer_in
Ccmp cmp 0 5f

* START NEAR THE EXPECTED PEAK
* vic = peak / Q across the coil sets its current to the peak's. The detector's gates start
* at 0.89 of that step, so their coupling capacitors hold their steady charge: started at vbd,
* the gates re-centre through their 34 kohm for about 50 ns.
.ic v(tp)={vtk + vic/2} v(tn)={vtk - vic/2} v(xdut.det)={det_ic}
.ic v(xdut.xdet.gp)={vbd_v + 0.89*vic/2} v(xdut.xdet.gn)={vbd_v - 0.89*vic/2}
