* Bench-side references and logic drivers for the cuelc benches (bench only, never
* inside a block).
*
* cuelc_iref: the 40 uA reference current, from vdd into the DAC's diode (pin iref).
.subckt cuelc_iref iref vdd
Iref vdd iref 40u
.ends cuelc_iref
*
* cuelc_drv: a logic line as the top level has it: the bench source (node a) through
* 50 ohm into a kit buffer, whose output x drives the core's pin.
.subckt cuelc_drv a x vdd vss
Rsrc a ai 50
Xbuf ai vss vss vdd vdd x sky130_fd_sc_hd__buf_2
.ends cuelc_drv
*
* cuelc_bit: a static logic level (lvl = 0 or 1, times {vdd}) through cuelc_drv.
.subckt cuelc_bit x vdd vss lvl=0
Vsrc a vss {lvl*vdd}
Xdrv a x vdd vss cuelc_drv
.ends cuelc_bit
*
* cuelc_step: a rising edge from 0 to {vdd} at t0, 100 ps 0-100% edge, through cuelc_drv.
.subckt cuelc_step x vdd vss t0=1n
Vsrc a vss pulse(0 {vdd} {t0} 100p 100p 1 2)
Xdrv a x vdd vss cuelc_drv
.ends cuelc_step
