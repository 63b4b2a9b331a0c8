dvbe_bias dc operating point, every leg held at 1.0 V
* ==============================================================================
* dc.sp    Leg currents, supply current, HBT Vce and start-up detector
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

.control
set num_threads=1
set filetype=ascii
op
write dc.raw
quit
.endc

.end
