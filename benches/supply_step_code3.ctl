* ==============================================================================
* supply_step_code3.ctl    Transient over both supply steps, TAC code 3
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
tran 5n 12.2u
write supply_step_code3.raw
.endc
