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

.control
set num_threads=1
set filetype=ascii
ac dec 20 10 100meg
let loop = -v(brk) / v(brk_f)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
write loop_ctat.raw mag ph
quit
.endc

.end
