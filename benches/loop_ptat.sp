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

.control
set num_threads=1
set filetype=ascii
ac dec 20 10 100meg
let loop = -v(brk) / v(brk_f)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
write loop_ptat.raw mag ph
quit
.endc

.end
