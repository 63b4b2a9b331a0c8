* ==============================================================================
* startup_ramp_100u.ctl    Start-up after a 100 us supply ramp
* ==============================================================================

.param vdd_start=0 ramp=100u
* no supply dip, its times placed after the run
.param t_fall=1 t_low=2 v_low={vdd} t_rise=3 t_valid=4
.control
set num_threads=1
set filetype=ascii
tran 50n 112.2u uic
write startup_ramp_100u.raw
.endc
