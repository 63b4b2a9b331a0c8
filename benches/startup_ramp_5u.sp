dvbe_bias start-up, supply ramp from zero in 5 us
* ==============================================================================
* startup_ramp_5u.sp    Every node starts at zero with the supply
* ==============================================================================

.include header.spice
.include cells.spice
.include dut.inc

VDD   vdd   0  pwl(0 0 5u {vdd})
BLEG  vleg  0  v=min(v(vdd), 1.0)


.include options.inc

.control
set num_threads=1
set filetype=ascii
tran 20n 17.2u uic
write startup_ramp_5u.raw
quit
.endc

.end
