* Bench-side references and logic drivers for the cuelc benches (bench only, never
* inside a block).
*
* cuelc_iref: the tail reference, from vdd into the DAC's diode (pin iref): 40 uA at 25 C,
* proportional to absolute temperature (PTAT, +0.335%/K at 25 C), as the system's bias
* block supplies it. The tank's loss is the coil's metal (+0.35%/K, spice/cuelc_coil.spice),
* and the clipped-current amplitude goes as I_ss*R_p with R_p ~ 1/R_s, so a PTAT tail holds
* the amplitude of a fused code over temperature to first order; with a constant 40 uA the
* held code drifted from 507 mV (25 C) to 678 mV at -40 C and 366 mV at 105 C (hold bench,
* tt_1v8_25, doc/notes.md).
.subckt cuelc_iref iref vdd
Biref vdd iref I = 40u*(temper + 273.15)/298.15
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
