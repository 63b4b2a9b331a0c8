* ==============================================================================
* startup_brown_0v3.ctl    Supply dip to 0.3 V and back
* ==============================================================================

* supply at VDD from the operating point, down to 0.3 V from 1 us to 2 us and
* back at VDD from 7 us to 8 us. The ramp point only has to lie before the dip,
* because the supply starts at VDD.
.param vdd_start={vdd} ramp=0.5u
.param t_fall=1u t_low=2u v_low=0.3 t_rise=7u t_valid=8u
.control
set num_threads=1
set filetype=ascii
tran 20n 20.2u
write startup_brown_0v3.raw
.endc
