cuelc comparator noise estimate: input-referred noise of the integration phase

.param cm=0.9
.param rforce=1e12
.param clk0=0
.param vforce=1
.csparam vdd_c={vdd}

Vdd vdd 0 {vdd}
Vclk clk 0 pulse({clk0} {vdd} 1n 100p 100p 10n 20n)
Vcm cm 0 {cm}
Vdiff inp cm dc 0 ac 1
Xcmp inp cm clk cmp vdd 0 cuelc_cmp
Cload_cmp cmp 0 5f

* PAIR DRAINS HELD FOR .NOISE
* For the noise run the pair drains are held through 1 H at their mean level over the
* integration, with the clock high; 1 H is open at the frequencies read.
Vfp fp 0 {vforce}
Vfn fn 0 {vforce}
Rfp fp fp1 {rforce}
Rfn fn fn1 {rforce}
Lfp fp1 xcmp.xp 1
Lfn fn1 xcmp.xn 1

* KLU gives wrong .noise results in ngspice 45
.option sparse

.control
* INTEGRATION TIME
* from clk at vdd/2 until the outputs' common mode has fallen 0.45 V (the latch PMOS turns on)
save v(clk) v(xcmp.op) v(xcmp.on) v(xcmp.xp) v(xcmp.xn)
tran 1p 4n 0 1p
let vh = vdd_c / 2
let ocm = (v(xcmp.op) + v(xcmp.on)) / 2
let vend = vdd_c - 0.45
let t_int = -1
meas tran t_int trig v(clk) val=$&vh rise=1 targ ocm val=$&vend fall=1
if t_int <= 0
  echo "Error: the outputs did not fall in evaluation"
end
let xstart = -1
let xend = -1
meas tran xstart find v(xcmp.xp) when v(clk)=$&vh rise=1
meas tran xend find v(xcmp.xp) when ocm=$&vend fall=1
let xmid = (xstart + xend) / 2

* NOISE DENSITY
alterparam rforce = 1
alterparam clk0 = $&vdd_c
alterparam vforce = $&xmid
reset
noise v(xcmp.xp, xcmp.xn) vdiff dec 10 10meg 10g
* the white input-referred density at 100 MHz, the tenth point
setplot noise1
let f_read = frequency[10]
let sn = inoise_spectrum[10]
setplot tran1
if abs(noise1.f_read - 100meg) > 1meg
  echo "Error: the noise density is not read at 100 MHz"
end
let sn = noise1.sn
let cmp_noise_mv = sn * sqrt(1 / (2 * t_int)) * 1000
let t_int_ps = t_int * 1e12
let density_nv = sn * 1e9
echo "t_int_ps = $&t_int_ps"
echo "xp_start_v = $&xstart"
echo "xp_end_v = $&xend"
echo "density_nv = $&density_nv"
echo "cmp_noise_mv = $&cmp_noise_mv"
.endc
.end
