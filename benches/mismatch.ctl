* ==============================================================================
* mismatch.ctl    Operating point of one mismatch sample
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
op
write mismatch.raw
.endc
