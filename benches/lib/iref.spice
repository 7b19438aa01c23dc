* TAIL REFERENCE
* 40 uA at 25 C, PTAT
.subckt cuelc_iref iref vdd
Biref vdd iref I = 40u*(temper + 273.15)/298.15
.ends cuelc_iref

* LOGIC LINE
* bench source through 50 ohm into a kit buffer
.subckt cuelc_drv a x vdd vss
Rsrc a ai 50
Xbuf ai vss vss vdd vdd x sky130_fd_sc_hd__buf_2
.ends cuelc_drv

* STATIC LEVEL
.subckt cuelc_bit x vdd vss lvl=0
Vsrc a vss {lvl*vdd}
Xdrv a x vdd vss cuelc_drv
.ends cuelc_bit

* RISING EDGE
* at t0, 100 ps 0 to 100%
.subckt cuelc_step x vdd vss t0=1n
Vsrc a vss pulse(0 {vdd} {t0} 100p 100p 1 2)
Xdrv a x vdd vss cuelc_drv
.ends cuelc_step
