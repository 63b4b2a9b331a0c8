dvbe_bias PTAT loop gain, voltage injected at the forcing device's gate
* ==============================================================================
* loop_ptat.sp    Loop broken at the gate of the cascoded forcing device
* ==============================================================================

.include header.spice
.include loop_ptat.spice
.include dut_ptat.inc

VDD   vdd    0      {vdd}
VLEG  vleg   0      1.0
VINJ  brk_f  brk    dc 0 ac 1

.include options.inc

.include loop_ptat.ctl

.control
quit
.endc

.end
