dvbe_bias temperature sweep from -40 C to 85 C, every leg held at 1.0 V
* ==============================================================================
* temp.sp    Leg currents over the temperature range
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

* The sweep replaces the corner's temperature, so every corner spans the same range.
.include temp.ctl

.control
quit
.endc

.end
