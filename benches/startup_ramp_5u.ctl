* ==============================================================================
* startup_ramp_5u.ctl    Start-up after a 5 us supply ramp
* ==============================================================================

.param vdd_start=0 ramp=5u
.control
set num_threads=1
set filetype=ascii
tran 20n 17.2u uic
write startup_ramp_5u.raw
.endc
