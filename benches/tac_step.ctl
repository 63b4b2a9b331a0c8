* ==============================================================================
* tac_step.ctl    Transient over both TAC code steps
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
tran 5n 18.2u
write tac_step.raw
.endc
