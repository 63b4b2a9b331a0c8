* ==============================================================================
* supply_step_code0.ctl    Transient over both supply steps, TAC code 0
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
alter etac_code0 gain=0
alter etac_code1 gain=0
tran 5n 12.2u
write supply_step_code0.raw
.endc
