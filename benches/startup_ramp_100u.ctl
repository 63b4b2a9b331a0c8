* ==============================================================================
* startup_ramp_100u.ctl    Start-up after a 100 us supply ramp
* ==============================================================================

.param vdd_start=0 ramp=100u
.control
set num_threads=1
set filetype=ascii
tran 50n 112.2u uic
write startup_ramp_100u.raw
.endc
