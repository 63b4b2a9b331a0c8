* ==============================================================================
* startup_ramp_1u.ctl    Start-up after a 1 us supply ramp
* ==============================================================================

.param vdd_start=0 ramp=1u
.control
set num_threads=1
set filetype=ascii
tran 20n 13.2u uic
write startup_ramp_1u.raw
.endc
