* ==============================================================================
* temp.ctl    Temperature sweep from -40 C to 85 C
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
dc temp -40 85 5
write temp.raw
.endc
