* BAND BANK AND VARACTOR ON THE TANK
* as the top cell places them, with the tank bus estimates of cuelc_tune
.include spice/cuelc_tune.spice
.include benches/lib/band.spice
.param band=0
Vband band_v 0 {band}
Xband band_v k3 k2 k1 k0 vdd 0 cuelc_band
Xvtune vtune 0 cuelc_vtune
Xtune tp tn k3 k2 k1 k0 vtune vdd 0 cuelc_tune

* TANK IMPEDANCE PROBE
* 1 A ac out of tp into tn for band_pick; zero in every transient
Iac tp tn dc 0 ac 1
