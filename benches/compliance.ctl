* ==============================================================================
* compliance.ctl    Output sweep from 0.3 V to 2.5 V
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
dc VLEG 0.3 2.5 0.05
write compliance.raw
.endc
