* ==============================================================================
* startup_zero_dlow.ctl    Release from the zero state, D low
* ==============================================================================

* flat supply, the gate and cascode lines, the CTAT amplifier's output G at VSS and the detector node held for the
* operating point, then released
.param vdd_start={vdd} ramp=1u
.param t_fall=1 t_low=2 v_low={vdd} t_rise=3 t_valid=4
.ic v(xdut.pgp)={vdd} v(xdut.pc)={vdd} v(xdut.pct)={vdd} v(xdut.pg)={vdd} v(xdut.g)=0 v(xdut.d)=0
.control
set num_threads=1
set filetype=ascii
tran 20n 12.2u
write startup_zero_dlow.raw
.endc
