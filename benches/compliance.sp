dvbe_bias output compliance, every output swept together from 0.3 V to 2.5 V
* ==============================================================================
* compliance.sp    Leg and TAC currents over the output range
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

.include compliance.ctl

.control
quit
.endc

.end
