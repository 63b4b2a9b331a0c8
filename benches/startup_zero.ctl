* ==============================================================================
* startup_zero.ctl    Release from the zero state
* ==============================================================================

* flat supply, and the gate and cascode lines held for the operating point,
* then released
.param vdd_start={vdd} ramp=1u
.param t_fall=1 t_low=2 v_low={vdd} t_rise=3 t_valid=4
.ic v(xdut.pgp)={vdd} v(xdut.pc)={vdd} v(xdut.pct)={vdd} v(xdut.pg)={vdd} v(xdut.g)=0
.control
set num_threads=1
set filetype=ascii
tran 20n 12.2u
write startup_zero.raw
.endc
