dvbe_bias mismatch sample, every output held at 1.0 V
* ==============================================================================
* mismatch.sp    Leg currents of one mismatch sample
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

.include mismatch.ctl

.control
quit
.endc

.end
