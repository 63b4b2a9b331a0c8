* ==============================================================================
* startup_ramp_1u.ctl    Start-up after a 1 us supply ramp
* ==============================================================================

.param vdd_start=0 ramp=1u
* no supply dip, its times placed after the run
.param t_fall=1 t_low=2 v_low={vdd} t_rise=3 t_valid=4
.control
set num_threads=1
set filetype=ascii
tran 20n 13.2u uic
write startup_ramp_1u.raw
.endc
