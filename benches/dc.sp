dvbe_bias dc operating points, every output held at 1.0 V, TAC leg at each code
* ==============================================================================
* dc.sp    Leg, TAC and supply currents, HBT Vce, detector
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc
.include options.inc

VDD   vdd   0  {vdd}
VLEG  vleg  0  1.0

* The first operating point is at code 3, the code of every other bench. Where
* the block has a TAC leg (tac_codes, written with the block's instance), the
* code inputs then follow VDD with gain 0 (low) or 1 (high).
.include dc.ctl

.control
quit
.endc

.end
