* ==============================================================================
* line.ctl    Supply sweep from 3.0 V to 3.6 V
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
dc VDD 3.0 3.6 0.05
write line.raw
.endc
