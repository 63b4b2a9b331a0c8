* ==============================================================================
* loop_ctat.ctl    Loop gain of the CTAT loop
* ==============================================================================
.control
set num_threads=1
set filetype=ascii
ac dec 20 10 100meg
let loop = -v(brk) / v(brk_f)
let mag = db(loop)
let ph = 180 / pi * cph(loop)
write loop_ctat.raw mag ph
.endc
