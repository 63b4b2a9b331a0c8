dvbe_bias line sensitivity, supply swept from 3.0 V to 3.6 V, every leg held at 1.0 V
* ==============================================================================
* line.sp    Leg currents over the supply range
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

* VNOM keeps the corner's supply in the results, because the sweep replaces
* the value of VDD and each leg is normalised at the corner's supply.
VDD   vdd   0  {vdd}
VNOM  vnom  0  {vdd}
VLEG  vleg  0  1.0

.include line.ctl

.control
quit
.endc

.end
