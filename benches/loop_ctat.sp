dvbe_bias CTAT loop gain, voltage injected at the amplifier's feedback input
* ==============================================================================
* loop_ctat.sp    Loop broken at the gate fed from R2
* ==============================================================================

.include header.spice
.include loop_ctat.spice
.include dut_ctat.inc

VDD   vdd    0      {vdd}
VLEG  vleg   0      1.0
VINJ  brk_f  brk    dc 0 ac 1

.include options.inc

.include loop_ctat.ctl

.control
quit
.endc

.end
